# miyra-refdrive

miyra-refdrive is the reference driver of a 12-bit, 100 MS/s pipelined ADC on IHP SG13G2 (sg13_hv MOS). It holds Vrefp - Vrefn within 0.49 mV of 1.000 V at every MDAC sampling instant after a start-up calibration. Op-amp A forces a tap of the rppd divider R1 to the 1.2 V bandgap input, so VTOP sits at 1.5 V. R2 gives the six levels of the 3-bit last stage and R3 the comparator and common-mode levels, both from a level buffer that copies VTOP, so that the charge of the comparator caps never reaches VTOP. A separate unloaded string on VTOP gives VRN (0.5 V). Each of the Vrefp and Vrefn buffers closes an error-amplifier loop around a replica NMOS follower at one eighth of the current. A PMOS follower (1.25 mA in the Vrefp buffer, 1.5 mA in the Vrefn one) drives the gate that the replica shares with the output follower, which sits outside the loop with an 8-bit trim of its width plus a half cell. The gate carries no capacitor, so that the charge that each MDAC kick pushes through the follower's Cgs returns within the phase. The trim is worth k = I/(gm + gmb) of the output follower per unit of ln W, so a k-locked bias sets both followers' sinks: a pair of follower fingers at sqrt(2) and 1/sqrt(2) of the mid-code density is held at a source difference of VTOP/20, which holds k flat over process, supply and temperature (near 105 mV for the Vrefn follower and 102 mV for the Vrefp one, whose copy of the lock current is 15 % smaller). A start-up search trims each output against its target through a preamp and StrongARM comparator, twice with swapped inputs, and applies the average. The top four trim bits drive 15 equal thermometer units. The buffer core, replica and output follower with their trim cells, is drawn in common centroid, and its extracted netlist stands in both buffers of every bench but the offset bench.

```
 VREF_IN 1.2V ->[A]-> VTOP 1.5V --+--[R1: tap 4/5 -> A(-)]
                                  +--[VRN string, unloaded: 4 of 12 = VRN]
                                  +--[level buffer]-- VTOPL --+--[R2: taps 5,6,7,9,10,11 of 12]--> VL3[5:0]
                                                              +--[R3: 9=VC1P 8=VCM 7=VC1N of 12]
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
| CLK, RST_N | in | 100 MHz, active-low reset | calibration clock and start. The ADC must open its reference switches before RST_N falls, because a reset while running returns both codes to 128, a step of up to about 4.5 mV at the outputs. After power-up RST_N must stay low for 10 us once VDDA has settled, so that the k-locked bias has started (4.35 us at worst in the k_lock bench). |
| READY | out | high after calibration | the ADC may close its MDAC reference switches only while READY is high, from the first phase that starts after READY rises. Its MDAC clocks may run before, with every reference switch open. The next stage must sample before phase 2 starts to fall, where the top testbench reads the references, because the reference switches of the load push their own channel charge back into VREFP and VREFN during the edge. |
| VREFP, VREFN | out | 1.5 V, 0.5 V | MDAC references, 20 pF cap_cmim each |
| VC1P, VCM, VC1N | out | 1.125, 1.0, 0.875 V | 1.5-bit comparator and CMFB levels (R3) |
| VL3[5:0] | out | 0.625, 0.75, 0.875, 1.125, 1.25, 1.375 V | 3-bit stage levels (R2) |

## 2 Status and results

The datasheet, [doc/datasheet/datasheet.rst](doc/datasheet/datasheet.rst), gives the design, its ports and operation, every row with its figure, corner and view, the product figure per corner, the supply at every corner and temperature end, the loaded-against-idle shifts, the drift after calibration, the supply rejection, the listed misses, and the typical curves and layout. `make datasheet` builds it from a finished sign-off run; the committed copy comes from the CI run of 75bf167 named below.

The whole circuit runs at transistor level and does its job at all three corners: the reference chain with its level buffer, the k-locked sink bias, both buffers, 45 level shifters, the calibration comparator, the calibration logic through d_cosim and the MDAC load. The buffer core is drawn (doc/refbuf_core_layout.png), passes KLayout DRC and netgen LVS in `signoff run signoff/refbuf_core.toml`, and its extraction stands in both buffers. After calibration Vrefp - Vrefn stays within 0.291 mV (typ), 0.096 mV (slow) and 0.454 mV (fast) of 1.000 V at all 64 sampling instants (0.49 mV allowed). The finish bench runs the edge that ends the Vrefn search and powers the comparator down, then the MDAC load from the first phase 2 after READY, four cycles later: from there the error stays within 0.222 mV (typ), 0.090 mV (slow) and 0.284 mV (fast), against 0.694, 0.499 and 1.209 mV on the comparator before its repair (by hand on a copy). In power-down the comparator now keeps its bias current flowing, so that the shared bias line holds, parks its inputs only once both pairs of mux switches are off, and takes back the charge of its Vrefn target switch with a dummy (Design notes, section 1). The references are read where phase 2 starts to fall, because the reference switches of the load push their own channel charge back into VREFP and VREFN during the edge.

The k-locked bias holds the trim weight flat, so every trim row holds at every corner and at both temperature ends of each: the Vrefp range is at least 16.94 mV and its step at most 0.207 mV, the Vrefn range at least 17.43 mV and its step at most 0.213 mV. A part calibrated at -40 C and read at 85 C, or the reverse, moves Vrefp - Vrefn by at most 0.357 mV over 16 kit mismatch samples at typ (trim_drift_mismatch, 0.518 mV before the Vrefn error amplifier took its bias from the lock). That bench reads the drawn core as Magic's netlist of one device per finger, because the kit draws a length for every device and an instance with m gives all its fingers one draw. On forced offsets, which have no temperature coefficient, the trim weight alone leaves at most 0.085 mV (trim_drift, 2.3 mV before the lock). The supply is 14.30 mA at typ after READY and 14.83 mA during calibration. Before the lock landed, top at typ drew 13.24 mA with the Vrefn follower cut from 5.2 to 4.0 mA (signoff sim of the cut alone). The follower current now follows temperature, and the static current is largest at ff and -40 C (20.21 mA).

The references were also run where the IP will live. Under MDAC stages with flip-around amplifiers (Cf = Cs, a top-plate parasitic, one pole for a 0.45 ns settling constant) the error stays within 0.286 mV (typ), 0.137 mV (slow) and 0.268 mV (fast), and on a VDDA with seeded 20 mV bounces after every clock edge, one of them ending 0.75 ns before each sampling instant, within 0.288, 0.114 and 0.352 mV (environment bench, at the codes where a noiseless calibration lands). The 64 load cycles of top, run back to back instead of as four parts from operating points, give the same worst error within 0.002 mV (steady bench at typ). Its first run found VTOP wandering by 0.6 mV under the comparator, CMFB and flash caps, which op-amp A corrects only near 0.8 MHz, so R2 and the R3 level string now hang on a level buffer. The transfer from VDDA to Vrefp - Vrefn is -47 to -50 dB at 1 MHz and worst near 100 to 150 MHz at -21 to -22 dB (psrr bench). The product figure, the worst of these errors plus three sigma of VTOP - VRN (0.43 mV), is 0.72, 0.57 and 0.88 mV at typ, slow and fast, over 0.49 mV until op-amp A's offset is cut and the chain is drawn.

The table below is spec/table.md of `signoff run signoff/refdrive.toml` in CI on a clean clone of commit 75bf167 beside the shared folder, in which `.ci/run` passed: `make check` ended in SIGNOFF OPEN with every failure on the pending list (lock check passed; refbuf_core: SIGNOFF PASS; faults: 5 of 5 caught, and the layout fault of refbuf_core), and `make datasheet` built the committed datasheet. The commit after it adds the datasheet and the plot of that run and changes only the README, the pending list and the design notes and review. CI on a clean clone of 2c97cd9, whose two commits after that one mend two comments of the finish bench and have its deck take the analog top from bench.held, passed as well in 35.6 minutes, with the same figures in every row of the table and the same four listed failures.

The rows of top, cal, cal_seed, environment, steady, finish, psrr, trim, trim_settle, trim_carry, trim_drift, supply, model, vrefp_loop and vrefn_loop simulate the extracted refbuf_core in both buffers (Magic's netlist with its parallel fingers merged, which the same run checks against the schematic by LVS) and every other block from its schematic; the two model rows and follower_current_p come from the Verilog-A model and its block runs. signoff's status column says "on the schematic" for every row, because every bench holds schematic blocks. drift_mismatch simulates Magic's netlist of the core as extracted, one device per finger, because under the kit's mismatch a merged instance gives all its fingers one length and width draw. The offset rows stay on the schematic core, as the specification asks, and chain, r2_taps, opamp_a_loop, level_loop, comparator_noise, k_lock and k_lock_loop hold no core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: worst \|Vrefp - Vrefn - 1.000 V\| at the sampling instants after calibration | at most 0.49 | 0.29098 | mV | typ | 0.29098 | 0.29098 | met on the schematic |
| Differential reference error after calibration, every sampling instant over 64 cycles of random codes | at most 0.49 | 0.45434 | mV | fast | 0.09635 | 0.45434 | met on the schematic |
| Untrimmed Vrefp buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 1.0952 | mV | typ, sigma of 30 samples | 1.0952 | 1.0952 | met on the schematic |
| Untrimmed Vrefn buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 1.2063 | mV | typ, sigma of 30 samples | 1.2063 | 1.2063 | met on the schematic |
| Vrefp trim range, the smaller of the spans above and below mid code | at least 16 | 16.955 | mV | slow | 16.955 | 17.067 | met on the schematic |
| Vrefp trim step, the largest of the 255 steps | at most 0.25 | 0.20727 | mV | slow | 0.20609 | 0.20727 | met on the schematic |
| Vrefn trim range, the smaller of the spans above and below mid code | at least 16 | 17.431 | mV | slow | 17.431 | 17.596 | met on the schematic |
| Vrefn trim step, the largest of the 255 steps | at most 0.25 | 0.21227 | mV | slow | 0.21176 | 0.21227 | met on the schematic |
| R2 tap error, worst of the six taps against their ideal levels, under the last-stage load | at most 10 | 4.1105 | mV | fast | 2.7679 | 4.1105 | met on the schematic |
| Phase margin of op-amp A around R1 | at least 60 | 70.89 | deg | fast | 70.89 | 79.501 | met on the schematic |
| Phase margin of the Vrefp buffer loop | at least 60 | 81.603 | deg | fast | 81.603 | 83.476 | met on the schematic |
| Phase margin of the Vrefn buffer loop | at least 60 | 82.866 | deg | slow | 82.866 | 83.717 | met on the schematic |
| Time from reset release to ready | at most 2.5 | 2.1362 | us | typ | 2.1362 | 2.1362 | met on the schematic |
| Vrefp after calibration against its target, in trim steps at the applied code | at most 1 | 0.5049 | steps | fast | 0.2431 | 0.5049 | met on the schematic |
| Vrefn after calibration against its target, in trim steps at the applied code | at most 1 | 0.1459 | steps | fast | 0.02 | 0.1459 | met on the schematic |
| VDDA supply current, mean over the 64 load cycles | at most 15 | 14.302 | mA | typ | 14.302 | 14.302 | met on the schematic |
| Settled error at the sampling instant, model against transistors, worst instant | at most 0.15 | 0.05287 | mV | typ | 0.04966 | 0.05287 | met on the schematic |
| Failed checks of the self-checking bench around the model, and unknown outputs after reset | at most 0 | 0 | checks | typ | 0 | 0 | met |
| Worst setup slack of the routed logic at its slow and fast corners | at least 0 | 5.346 | ns | typ | 5.346 | 5.346 | met |
| Worst hold slack of the routed logic at its slow and fast corners | at least 0 | 0.0958 | ns | typ | 0.0958 | 0.0958 | met |
| Routing, antenna and DRC markers of the routed logic | at most 0 | 0 | markers | typ | 0 | 0 | met |
| Worst error over 10,000 cycles of random codes, on the model | at most 0.49 | 0.25364 | mV | fast | 0.0416 | 0.25364 | met on the schematic (stretch) |
| Calibration comparator input noise, rms, estimated from .noise | at most 0.1 | 0.099857 | mV | fast | 0.081711 | 0.099857 | met on the schematic (stretch) |
| Mean of Vrefp at the sampling instants under random codes against the idle cycles before them | at least -0.02, at most 0.02 | 0.07789 | mV | fast | 0.04406 | 0.07789 | missed on the schematic |
| Mean of Vrefn at the sampling instants under random codes against the idle cycles before them | at least -0.02, at most 0.02 | -0.15105 | mV | fast | -0.15105 | -0.09952 | missed on the schematic |
| Vrefn after calibration on mismatch seed 20, in trim steps at the applied code | at most 1 | 0.3356 | steps | typ | 0.3356 | 0.3356 | met on the schematic |
| Largest gap between VREFN - VRN at a strobe of the Vrefn searches and its settled value at the same codes | at most 0.25 | 0.4489 | steps | typ | 0.4489 | 0.4489 | missed on the schematic |
| VTOP - VRN, the uncalibrated part of the difference (op-amp A, R1, R3), sigma of 30 mismatch samples | at most 0.15 | 0.1429 | mV | typ, sigma of 30 samples | 0.1429 | 0.1429 | met on the schematic |
| Vrefp trim, largest carry error of the 15 thermometer carries against the local mean step, 30 mismatch samples | at most 1 | 1.0761 | steps | typ, 3sigma of 30 samples | 0.045205 | 1.0761 | missed on the schematic |
| Vrefn trim, largest carry error of the 15 thermometer carries against the local mean step, 30 mismatch samples | at most 1 | 0.89653 | steps | typ, 3sigma of 30 samples | 0.044062 | 0.89653 | met on the schematic |
| Trim weight drift: calibrated at -40 C and read at 85 C with frozen codes, and the reverse, on three sigma of forced offset with no temperature coefficient, at each corner's process and supply | at most 0.49 | 0.08546 | mV | fast | 0.03938 | 0.08546 | met on the schematic |
| Move of Vrefp - Vrefn with the codes held, calibrated at -40 C and read at 85 C and the reverse, 16 mismatch samples at typical | at most 0.49 | 0.35682 | mV | typ sample 10 | 0.00255 | 0.35682 | met on the schematic |
| Vrefp output follower current, from the model's block run at mid code | at least 3.58, at most 3.95 | 3.7644 | mA | typ | 3.7644 | 3.7644 | met on the schematic |
| Lock pair source difference against its VTOP tap, after start-up from a supply ramp | at least -0.5, at most 0.5 | 0.0041621 | mV | fast | 0.0017268 | 0.0041621 | met on the schematic |
| Start-up of the k-locked sink bias: VDDA at 90 % until its output current stays within 1 % | at most 10 | 4.3015 | us | slow | 4.0052 | 4.3015 | met on the schematic |
| Phase margin of the lock's current loop | at least 60 | 81.1 | deg | fast | 81.1 | 83.802 | met on the schematic |
| Phase margin of the lock's gate loop | at least 60 | 86.633 | deg | fast | 86.633 | 87.569 | met on the schematic |
| Vrefp trim range at both temperature ends of each corner's process and supply | at least 16 | 16.943 | mV | typ temp=-40 | 16.943 | 17.067 | met on the schematic |
| Vrefp trim step at both temperature ends of each corner's process and supply | at most 0.25 | 0.20727 | mV | slow temp=-40 | 0.206 | 0.20727 | met on the schematic |
| Vrefn trim range at both temperature ends of each corner's process and supply | at least 16 | 17.431 | mV | slow temp=-40 | 17.431 | 17.596 | met on the schematic |
| Vrefn trim step at both temperature ends of each corner's process and supply | at most 0.25 | 0.21337 | mV | fast temp=-40 | 0.21044 | 0.21337 | met on the schematic |
| Vrefp trim settling, error 30 ns after the largest code moves of the search against the settled value, in mean steps from code 128 to 192 | at most 0.25 | 1.9686 | steps | fast | 1.1687 | 1.9686 | missed on the schematic (stretch) |
| Vrefn trim settling, error 30 ns after the largest code moves of the search against the settled value, in mean steps from code 128 to 192 | at most 0.25 | 2.5393 | steps | fast | 1.1611 | 2.5393 | missed on the schematic (stretch) |
| VDDA supply current during calibration, comparator on, mean from reset release to READY | at most 15 | 14.827 | mA | typ | 14.827 | 14.827 | met on the schematic |
| VDDA current at code 128 with the comparator off, at both temperature ends (printed; the supply row holds at typical) | at most 15 | 20.205 | mA | fast temp=-40 | 11.173 | 20.205 | missed on the schematic (stretch) |
| Differential reference error at the sampling instants under MDAC stages with flip-around amplifiers, 16 cycles at calibrated codes | at most 0.49 | 0.28619 | mV | typ | 0.13691 | 0.28619 | met on the schematic |
| Differential reference error at the sampling instants with 20 mV bounces on VDDA after every clock edge, 16 cycles at calibrated codes | at most 0.49 | 0.35229 | mV | fast | 0.11405 | 0.35229 | met on the schematic |
| Differential reference error at every sampling instant from READY on, after the edge that ends the Vrefn search and powers the comparator down, 20 cycles of MDAC load | at most 0.49 | 0.2836 | mV | fast | 0.09035 | 0.2836 | met on the schematic |
| Worst error of 64 consecutive load cycles against that of top's four 16-cycle parts on the same codes and inputs | at least -0.02, at most 0.02 | 0.00241 | mV | typ | 0.00241 | 0.00241 | met on the schematic |
| Largest transfer from VDDA to VREFP - VREFN from 1 kHz to 1 GHz, code 128 (printed; the aggressor row judges the supply) | at most -20 | -21.143 | dB | slow | -22.131 | -21.143 | met on the schematic (stretch) |
| Phase margin of the level buffer, which drives R2 and the R3 level string from VTOP | at least 60 | 83.954 | deg | fast | 83.954 | 85.168 | met on the schematic |

The plot below is Vrefp - Vrefn around the first sampling instants of the first load part and at all 16 of its instants, drawn by `python3 -m refdrive.plot` from the typical top run of the same CI run.

![Vrefp - Vrefn at the sampling instants, typical corner](doc/top_typ.png)

From the same run, top took 13.1 to 13.5 minutes per corner, cal 11.3 to 12.2, cal_seed 10.6, model_long 5.0 to 9.4, steady 8.5, environment 4.8 to 5.0, finish 4.8 to 5.1, drift_mismatch 1.3 to 2.0 a sample, model 1.6 to 1.9, logic_flow 3.2 (scripts/wall_times.py in CI), and the whole CI run 32.3 minutes on 8 cores. The same work took 37.1 minutes in the CI run of fff8824 an hour earlier on the same machine, with top at 16.5 to 17.4 minutes, and 35.0 minutes in the run of 2db9c35 before the finish bench, with top at 15.3 to 15.9, so top's wall time stays on the pending list.

The Verilog-A buffer model (model/refbuf.va) takes every parameter from block runs of each buffer at the corner, inside its bench, and agrees with the transistors within 0.053 mV (typ), 0.050 mV (slow) and 0.051 mV (fast) on 16 cycles of the same forced codes (0.15 mV allowed). model_long runs it over 10,000 cycles under a behavioural load with op-amp A as a macromodel fitted to its block runs, the R1, R2 and R3 strings, the level buffer and the switched tap loads; in the CI run it gave 0.124 mV (typ), 0.042 mV (slow) and 0.254 mV (fast) (Design notes, section 6).

The calibration logic goes through the stock OpenROAD flow on sg13g2_stdcell (`make logic_flow`, Design notes, section 5): 480 cells in a 110 um core, filled by IHP's filler, with no routing, antenna, final-report, DRC or density marker, a worst setup slack of 5.346 ns (slow) and a worst hold slack of 0.096 ns (fast) under the 5 % derate. The planted faults are the op-amp A Miller cap drawn at 2 pF (caught by pm_opamp_a), the half bit dropped from the logic's average (logic_failures), the Vrefp sink diode drawn at twice its width (follower_current_p, from the model's block run), the lock pair drawn at equal densities (lock_error), the level buffer's follower drawn 4 um wide (r2_tap_error at slow) and a replica cell left out of the drawn core (LVS of refbuf_core).

Open in signoff/pending, each with its attempts in doc/design_notes.rst: the Vrefp carry error on 30 mismatch samples (1.08 steps against 1, out of reach within the supply with the landed core), the loaded-against-idle shift of each output (+0.04 to +0.08 mV on Vrefp and -0.10 to -0.16 mV on Vrefn against 0.02, out of reach by design), the Vrefn strobe gap of cal_seed (0.45 step against 0.25, after a 32-code move of its Vrefn search), the project's trim settling figure (1.2 to 2.5 steps 30 ns after four units switch, against a quarter step), the product figure (0.57 to 0.88 mV against 0.49), and top's wall time above.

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
