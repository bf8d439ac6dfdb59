# miyra-refdrive

miyra-refdrive is the reference driver of a 12-bit, 100 MS/s pipelined ADC on IHP SG13G2 (sg13_hv MOS). It holds Vrefp - Vrefn within 0.49 mV of 1.000 V at every MDAC sampling instant after a start-up calibration. Op-amp A forces a tap of the rppd divider R1 to the 1.2 V bandgap input, so VTOP sits at 1.5 V. R2 gives the six levels of the 3-bit last stage, R3 the comparator and common-mode levels, and a separate unloaded string gives VRN (0.5 V). Each of the Vrefp and Vrefn buffers closes an error-amplifier loop around a replica NMOS follower at one eighth of the current. A PMOS follower (1.25 mA in the Vrefp buffer, 1.5 mA in the Vrefn one) drives the gate that the replica shares with the output follower, which sits outside the loop with an 8-bit trim of its width plus a half cell. The gate carries no capacitor, so that the charge that each MDAC kick pushes through the follower's Cgs returns within the phase. The trim is worth k = I/(gm + gmb) of the output follower per unit of ln W, so a k-locked bias sets both followers' sinks: a pair of follower fingers at sqrt(2) and 1/sqrt(2) of the mid-code density is held at a source difference of VTOP/20, which holds k flat over process, supply and temperature (near 105 mV for the Vrefn follower and 102 mV for the Vrefp one, whose copy of the lock current is 15 % smaller). A start-up search trims each output against its target through a preamp and StrongARM comparator, twice with swapped inputs, and applies the average. The top four trim bits drive 15 equal thermometer units. The buffer core, replica and output follower with their trim cells, is drawn in common centroid, and its extracted netlist stands in both buffers of every bench but the offset bench.

```
 VREF_IN 1.2V ->[A]-> VTOP 1.5V --+--[R1: tap 4/5 -> A(-)]
                                  +--[R2: taps 5,6,7,9,10,11 of 12]--> VL3[5:0]
                                  +--[R3: 9=VC1P 8=VCM 7=VC1N of 12] [VRN string, unloaded]
   VTOP -> [EA_P]->[PMOS driver]--VGP--+--replica 1/8 --> EA_P(-)
                                       +--output follower, 15 + 4 + half trim --> VREFP, 20 pF
   VRN  -> [EA_N]->[PMOS driver]--VGN--+--replica 1/8 --> EA_N(-)
                                       +--output follower, 15 + 4 + half trim --> VREFN, 20 pF
   VTOP -> [k lock: pair 18 + 36 fingers, tap VTOP/20]--> sink currents of both buffers
   VREFP/VTOP or VREFN/VRN -> precharge, mux, swap -> preamp -> StrongARM -> cal logic -> level shifters -> trim
```

## 1 Ports

The IP has the ports below. Digital ports are at the VDDD level.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSS | supply | 3.3 V (3.135 to 3.465 V) | analog supply and ground |
| VDDD | supply | 1.2 V (1.08 to 1.32 V) | logic and level-shifter inputs |
| VREF_IN | in | 1.2 V | bandgap reference, 1 kOhm source |
| IBIAS | in | 10 uA into the pin | bias of every amplifier and sink |
| CLK, RST_N | in | 100 MHz, active-low reset | calibration clock and start. The ADC must open its reference switches before RST_N falls, because a reset while running returns both codes to 128, a step of up to about 4.5 mV at the outputs. |
| READY | out | high after calibration | the ADC may close its MDAC reference switches only while READY is high. Its MDAC clocks may run before, with every reference switch open. The next stage must sample before phase 2 starts to fall, where the top testbench reads the references, because the reference switches of the load push their own channel charge back into VREFP and VREFN during the edge. |
| VREFP, VREFN | out | 1.5 V, 0.5 V | MDAC references, 20 pF cap_cmim each |
| VC1P, VCM, VC1N | out | 1.125, 1.0, 0.875 V | 1.5-bit comparator and CMFB levels (R3) |
| VL3[5:0] | out | 0.625, 0.75, 0.875, 1.125, 1.25, 1.375 V | 3-bit stage levels (R2) |

## 2 Status and results

The datasheet, [doc/datasheet/datasheet.rst](doc/datasheet/datasheet.rst), gives the design, its ports and operation, every row with its figure, corner and view, the drift after calibration, the listed misses, and the typical curves and layout. `make datasheet` builds it from a finished sign-off run, and CI builds it after `make check`; the committed copy comes from the CI run of e741fc4 named below.

The whole circuit runs at transistor level and does its job at all three corners: the reference chain, both buffers, 45 level shifters, the calibration comparator, the calibration logic through d_cosim and the MDAC load. The buffer core is drawn (doc/refbuf_core_layout.png), passes KLayout DRC and netgen LVS in `signoff run signoff/refbuf_core.toml`, and its extraction stands in both buffers. After calibration Vrefp - Vrefn stays within 0.272 mV (typ), 0.168 mV (slow) and 0.369 mV (fast) of 1.000 V at all 64 sampling instants (0.49 mV allowed). The references are read where phase 2 starts to fall, because the reference switches of the load push their own channel charge back into VREFP and VREFN during the edge.

The table below is spec/table.md of `signoff run signoff/refdrive.toml` in CI on a clean clone of commit e741fc4, which ended in SIGNOFF OPEN with every failure on the pending list (refbuf_core: SIGNOFF PASS; faults: 3 of 3 caught). The commits after it change only documents.

The rows of top, cal, cal_seed, trim, trim_carry, trim_drift, model, model_long, vrefp_loop and vrefn_loop simulate the extracted refbuf_core in both buffers (Magic's netlist with its parallel fingers merged, which the same run checks against the schematic by LVS) and every other block from its schematic; the two model rows and follower_current_p come from the Verilog-A model and its block runs. signoff's status column says "on the schematic" for every row, because every bench holds schematic blocks. The offset rows stay on the schematic core, as the specification asks, and chain, r2_taps, opamp_a_loop and comparator_noise hold no core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: worst \|Vrefp - Vrefn - 1.000 V\| at the sampling instants after calibration | at most 0.49 | 0.27231 | mV | typ | 0.27231 | 0.27231 | met on the schematic |
| Differential reference error after calibration, every sampling instant over 64 cycles of random codes | at most 0.49 | 0.36857 | mV | fast | 0.16759 | 0.36857 | met on the schematic |
| Untrimmed Vrefp buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 1.2281 | mV | typ, sigma of 30 samples | 1.2281 | 1.2281 | met on the schematic |
| Untrimmed Vrefn buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 1.489 | mV | typ, sigma of 30 samples | 1.489 | 1.489 | met on the schematic |
| Vrefp trim range, the smaller of the spans above and below mid code | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | missed on the schematic |
| Vrefp trim step, the largest of the 255 steps | at most 0.25 | 0.23996 | mV | fast | 0.18016 | 0.23996 | met on the schematic |
| Vrefn trim range, the smaller of the spans above and below mid code | at least 16 | 16.095 | mV | slow | 16.095 | 21.494 | met on the schematic |
| Vrefn trim step, the largest of the 255 steps | at most 0.25 | 0.25958 | mV | fast | 0.19571 | 0.25958 | missed on the schematic |
| R2 tap error, worst of the six taps against their ideal levels, under the last-stage load | at most 10 | 2.6835 | mV | slow | 2.1546 | 2.6835 | met on the schematic |
| Phase margin of op-amp A around R1 | at least 60 | 65.242 | deg | fast | 65.242 | 74.903 | met on the schematic |
| Phase margin of the Vrefp buffer loop | at least 60 | 81.284 | deg | fast | 81.284 | 82.842 | met on the schematic |
| Phase margin of the Vrefn buffer loop | at least 60 | 79.591 | deg | fast | 79.591 | 80.184 | met on the schematic |
| Time from reset release to ready | at most 2.5 | 2.1362 | us | typ | 2.1362 | 2.1362 | met on the schematic |
| Vrefp after calibration against its target, in trim steps at the applied code | at most 1 | 0.4146 | steps | slow | 0.0206 | 0.4146 | met on the schematic |
| Vrefn after calibration against its target, in trim steps at the applied code | at most 1 | 0.0672 | steps | slow | 0.0262 | 0.0672 | met on the schematic |
| VDDA supply current, mean over the 64 load cycles | at most 15 | 14.575 | mA | typ | 14.575 | 14.575 | met on the schematic |
| Settled error at the sampling instant, model against transistors, worst instant | at most 0.15 | 0.10836 | mV | slow | 0.09874 | 0.10836 | met on the schematic |
| Failed checks of the self-checking bench around the model, and unknown outputs after reset | at most 0 | 0 | checks | typ | 0 | 0 | met |
| Worst setup slack of the routed logic at its slow and fast corners | at least 0 | 5.346 | ns | typ | 5.346 | 5.346 | met |
| Worst hold slack of the routed logic at its slow and fast corners | at least 0 | 0.0958 | ns | typ | 0.0958 | 0.0958 | met |
| Routing, antenna and DRC markers of the routed logic | at most 0 | 0 | markers | typ | 0 | 0 | met |
| Worst error over 10,000 cycles of random codes, on the model | at most 0.49 | 0.24639 | mV | fast | 0.09911 | 0.24639 | met on the schematic (stretch) |
| Calibration comparator input noise, rms, estimated from .noise | at most 0.1 | 0.089512 | mV | fast | 0.072259 | 0.089512 | met on the schematic (stretch) |
| Mean of Vrefp at the sampling instants under random codes against the idle cycles before them | at least -0.02, at most 0.02 | -0.21811 | mV | fast | -0.21811 | -0.18438 | missed on the schematic |
| Mean of Vrefn at the sampling instants under random codes against the idle cycles before them | at least -0.02, at most 0.02 | -0.2708 | mV | fast | -0.2708 | -0.19053 | missed on the schematic |
| Vrefn after calibration on mismatch seed 20, in trim steps at the applied code | at most 1 | 0.24 | steps | typ | 0.24 | 0.24 | met on the schematic |
| Largest gap between VREFN - VRN at a strobe of the Vrefn searches and its settled value at the same codes | at most 0.25 | 0.2397 | steps | typ | 0.2397 | 0.2397 | met on the schematic |
| VTOP - VRN, the uncalibrated part of the difference (op-amp A, R1, R3), sigma of 30 mismatch samples | at most 0.15 | 0.14208 | mV | typ, sigma of 30 samples | 0.14208 | 0.14208 | met on the schematic |
| Vrefp trim, largest carry error of the 15 thermometer carries against the local mean step, 30 mismatch samples | at most 1 | 1.0683 | steps | typ, 3sigma of 30 samples | 0.00081142 | 1.0683 | missed on the schematic |
| Vrefn trim, largest carry error of the 15 thermometer carries against the local mean step, 30 mismatch samples | at most 1 | 0.95785 | steps | typ, 3sigma of 30 samples | -0.0047216 | 0.95785 | met on the schematic |
| Trim drift: calibrated at -40 C and read at 85 C with frozen codes, and the reverse, on three sigma of forced offset, at each corner's process and supply | at most 0.49 | 2.3109 | mV | fast | 2.2776 | 2.3109 | missed on the schematic |
| Vrefp output follower current, from the model's block run at mid code | at least 3.8, at most 4.2 | 4.0266 | mA | typ | 4.0266 | 4.0266 | met on the schematic |

The plot below is Vrefp - Vrefn around the first sampling instants of the first load part and at all 16 of its instants, drawn by `python3 -m refdrive.plot` from the typical top run of the same CI run.

![Vrefp - Vrefn at the sampling instants, typical corner](doc/top_typ.png)

From the same run, top took 13.9 to 14.4 minutes per corner, cal 11.9 to 13.0, cal_seed 14.4, trim 1.8 to 2.0, trim_drift 1.4, model 1.0 to 1.3 and model_long 1.6 to 1.7, logic_flow 2.1 (scripts/wall_times.py in CI), and the whole CI run about 24 minutes on 8 cores. CI on a clean clone of 0de8e5f, which differs only in documents, gave the same table, SIGNOFF OPEN and exit 0, but took about 29 minutes, with top at 17.6 to 18.1 minutes a corner, cal at 15.8 to 16.8 and cal_seed at 16.2, so the machine's own speed moves the longest runs by about a quarter against their 20-minute limit. top also printed the largest kicks (-39.7 and 44.7 mV at fast) and the residues at the sampling instants (-0.40 and -0.39 mV at fast), and drew 14.58 mA at typ. cal landed within 0.41 step (Vrefp) and 0.07 step (Vrefn) at every corner, at fast on codes 126.5 (Vrefp) and 127.5 (Vrefn) from 128. `make cal CORNER=fast`, run by hand on 6046d6e (the same buffers, the comparator before its noise change), printed the same codes and READY at 2.136 us after reset release, in 11 minutes.

The Verilog-A buffer model (model/refbuf.va) takes every parameter from block runs of each buffer at the corner, inside its bench, and agrees with the transistors within 0.099 mV (typ), 0.108 mV (slow) and 0.103 mV (fast) on 16 cycles of the same forced codes (0.15 mV allowed). Alone over 10,000 cycles under a behavioural load it gives 0.099 to 0.246 mV (Design notes, section 6).

The calibration logic goes through the stock OpenROAD flow on sg13g2_stdcell (`make logic_flow`, Design notes, section 5): 480 cells in a 110 um core, filled by IHP's filler, with no routing, antenna, final-report, DRC or density marker, a worst setup slack of 5.346 ns (slow) and a worst hold slack of 0.096 ns (fast) under the 5 % derate. The planted faults are the op-amp A Miller cap drawn at 2 pF (caught by pm_opamp_a), the half bit dropped from the logic's average (logic_failures), the Vrefp sink mirror at half its ratio (follower_current_p, from the model's block run) and a replica cell left out of the drawn core (LVS of refbuf_core).

Open in signoff/pending, each with its attempts in doc/design_notes.rst: the Vrefp trim range at slow and the Vrefn step at fast (both buffers give a span at slow of about 62 times the step at fast, where the rows ask for 64), the Vrefp carry error on 30 mismatch samples (1.07 steps against 1), the drift of the calibrated trim from -40 C to 85 C (2.3 mV against 0.49, which needs the temperature-flat coarse trim of the architecture), the loaded-against-idle shift of each output (about -0.2 mV against 0.02, which both outputs share), and the project's trim settling figure (1.4 to 1.7 steps 30 ns after four units switch, against a quarter step).

## 3 Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, KLayout, Magic and netgen for the drawn core, OpenVAF for the Verilog-A model, OpenROAD-flow-scripts in $FLOW_HOME with its ihp-sg13g2 platform for the logic, Python 3 with the packages of requirements.txt, which every make target that runs Python installs first, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Commands

The two commands below set up a fresh machine and do the job.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at CORNER=typ with the drawn core: calibration from reset, then 64 cycles under the MDAC load, with a PNG of Vrefp - Vrefn around the sampling instants |
| `make check` | installs the Python packages, builds the d_cosim library and the Verilog-A model, draws and extracts the buffer core, runs pytest, then `signoff run` on every configuration in signoff/, then prints the wall times and signoff/pending |

Further targets are listed below.

| Target | What it does |
|---|---|
| `make cal CORNER=fast` | the start-up calibration with the logic in ngspice, printing the codes before and after |
| `make gds` | draws the buffer core into build/layout/refbuf_core.gds |
| `make extracted` | draws the core, has Magic extract it (`signoff extract`) and merges its parallel fingers into build/extracted/refbuf_core_merged.spice, the netlist that every bench but offset simulates |
| `make layout` | draws the core and runs `signoff run signoff/refbuf_core.toml`: KLayout DRC, Magic extraction, netgen LVS and the replica tracking row |
| `make logic_flow` | the calibration logic through the stock OpenROAD flow on sg13g2_stdcell into build/logic_flow, then its setup and hold slack at the slow and fast Liberty corners with a 5 % derate and its routing, antenna, design-rule and KLayout markers, the last on the GDS filled by IHP's filler (the logic_flow bench) |
| `make crossings` | the short benches at the crossings of the ranges, once, into build/crossings/summary.txt |
| `make sizing CORNER=slow` | gm/ID tables of sg13_hv and sized device cards under build/sizing/ |
| `make lock_sweep` | the kit DC sweep of the lock pair and the follower that sets the lock's tap, into build/lock_sweep/table.txt |
| `make datasheet` | doc/datasheet/datasheet.rst and its PNGs from the finished sign-off run in RUN (default build/signoff/refdrive, so right after `make check`); CURVES names other runs for the trim and loop curves |
| `make model CORNER=fast` | compiles model/refbuf.va with OpenVAF into build/model/refbuf.osdi, then runs the model bench at CORNER: block runs for the parameters, then model against transistors |

`.ci/run` installs what the checks use, calls `make check` and then `make datasheet`.
