# miyra-refdrive

miyra-refdrive is the reference driver of a 12-bit, 100 MS/s pipelined ADC on IHP SG13G2 (sg13_hv MOS). It holds Vrefp - Vrefn within 0.49 mV of 1.000 V at every MDAC sampling instant after a start-up calibration. Op-amp A forces a tap of the rppd divider R1 to the 1.2 V bandgap input, so VTOP sits at 1.5 V. R2 gives the six levels of the 3-bit last stage, R3 the comparator and common-mode levels, and a separate unloaded string gives VRN (0.5 V). Each of the Vrefp and Vrefn buffers closes an error-amplifier loop around a replica NMOS follower at one eighth of the current. A PMOS follower of 1.5 mA drives the gate that the replica shares with the output follower, which sits outside the loop with an 8-bit trim of its width plus a half cell. The gate carries no capacitor, so that the charge that each MDAC kick pushes through the follower's Cgs returns within the phase. A start-up search trims each output against its target through a preamp and StrongARM comparator, twice with swapped inputs, and applies the average. The top four trim bits drive 15 equal thermometer units.

```
 VREF_IN 1.2V ->[A]-> VTOP 1.5V --+--[R1: tap 4/5 -> A(-)]
                                  +--[R2: taps 5,6,7,9,10,11 of 12]--> VL3[5:0]
                                  +--[R3: 9=VC1P 8=VCM 7=VC1N of 12] [VRN string, unloaded]
   VTOP -> [EA_P]->[PMOS driver]--VGP--+--replica 1/8 --> EA_P(-)
                                       +--output follower, 15 + 4 + half trim --> VREFP, 20 pF
   VRN  -> [EA_N]->[PMOS driver]--VGN--+--replica 1/8 --> EA_N(-)
                                       +--output follower, 15 + 4 + half trim --> VREFN, 20 pF
   VREFP/VTOP or VREFN/VRN -> precharge, mux, swap -> preamp -> StrongARM -> cal logic -> level shifters -> trim
```

## 1 Status and results

The whole circuit runs at transistor level: the reference chain, both buffers with their shared core, 45 level shifters, the calibration comparator, the calibration logic through d_cosim and the MDAC load. It does not yet do its job. After calibration the references still move by several mV at the MDAC sampling instants, because each MDAC kick disturbs the gate of the output follower, so main_typical is not met. The Vrefn calibration also ends about three steps low, because the comparator remembers its previous decision. Every open row and part is listed in signoff/pending, which CI prints, and doc/design_notes.rst records each attempt.

The table below gives each row's figure from the run `signoff run signoff/refdrive.toml` of CI on a clean clone of commit b5b1d14, whose circuits and benches this commit carries unchanged (its spec/table.md). Every figure is on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: worst \|Vrefp - Vrefn - 1.000 V\| at the sampling instants after calibration | at most 0.49 |  | mV |  |  |  | not measured |
| Differential reference error after calibration, every sampling instant over 64 cycles of random codes | at most 0.49 |  | mV |  |  |  | not measured |
| Untrimmed Vrefp buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 3.2132 | mV | typ, sigma of 30 samples | 3.2132 | 3.2132 | missed on the schematic |
| Untrimmed Vrefn buffer offset, sigma of 30 mismatch samples at typical | at most 3 | 2.3419 | mV | typ, sigma of 30 samples | 2.3419 | 2.3419 | met on the schematic |
| Vrefp trim range, the smaller of the spans above and below mid code | at least 16 |  | mV |  |  |  | not measured |
| Vrefp trim step, the largest of the 255 steps | at most 0.25 |  | mV |  |  |  | not measured |
| Vrefn trim range, the smaller of the spans above and below mid code | at least 16 |  | mV |  |  |  | not measured |
| Vrefn trim step, the largest of the 255 steps | at most 0.25 |  | mV |  |  |  | not measured |
| R2 tap error, worst of the six taps against their ideal levels, under the last-stage load | at most 10 | 4.184 | mV | slow | 3.6311 | 4.184 | met on the schematic |
| Phase margin of op-amp A around R1 | at least 60 | 68.404 | deg | fast | 68.404 | 76.153 | met on the schematic |
| Phase margin of the Vrefp buffer loop | at least 60 | 62.032 | deg | fast | 62.032 | 71.156 | met on the schematic |
| Phase margin of the Vrefn buffer loop | at least 60 | 63.403 | deg | fast | 63.403 | 65.991 | met on the schematic |
| Time from reset release to ready | at most 2.5 |  | us |  |  |  | not measured |
| Vrefp after calibration against its target, in trim steps at the applied code | at most 1 |  | steps |  |  |  | not measured |
| Vrefn after calibration against its target, in trim steps at the applied code | at most 1 |  | steps |  |  |  | not measured |
| VDDA supply current, mean over the 64 load cycles | at most 15 |  | mA |  |  |  | not measured |
| Settled error at the sampling instant, model against transistors, worst instant | at most 0.15 |  | mV |  |  |  | not measured |
| Failed checks of the self-checking bench around the model, and unknown outputs after reset | at most 0 | 0 | checks | typ | 0 | 0 | met |
| Worst setup slack of the routed logic at its slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at its slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing, antenna and DRC markers of the routed logic | at most 0 |  | markers |  |  |  | not measured |
| Worst error over 10,000 cycles of random codes, on the model | at most 0.49 |  | mV |  |  |  | not measured (stretch) |
| Calibration comparator input noise, rms, estimated from .noise | at most 0.1 | 0.10672 | mV | fast | 0.083933 | 0.10672 | missed on the schematic (stretch) |

Rows that show no figure could not finish a corner inside its time limit under the load of the whole CI run, or have no bench yet. From the same run, the corners that finished gave: trim range 18.09 and 19.55 mV (Vrefp) and 17.07 and 18.29 mV (Vrefn), largest step 0.217 and 0.234 mV (Vrefp) and 0.202 and 0.215 mV (Vrefn), at typ and fast; cal ready in 2.136 us, Vrefp 0.35 and 4.13 steps and Vrefn 3.60 and 1.12 steps off their targets, at typ and fast. The top bench ran past its 20 minutes at every corner. Run alone at typ (`signoff sim`), it gave 25.2 mV with the shared gate. A scratch run of its first load part alone, with the present circuit, gave 7.2 mV. signoff/pending gives the reason for each open row.

## 2 Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Python 3 with spicelib, numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 3 Commands

The two commands below set up a fresh machine and do the job.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at CORNER=typ: calibration from reset, then 64 cycles under the MDAC load, with a PNG of Vrefp - Vrefn around the sampling instants |
| `make check` | builds the d_cosim library, runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Further targets: `make sizing CORNER=slow` writes gm/ID tables of sg13_hv and sized device cards under build/sizing/, and `make cal CORNER=fast` runs the start-up calibration and prints the codes before and after. `make layout`, `make model` and `make datasheet` are not built yet. `.ci/run` installs what the checks use and calls `make check`.
