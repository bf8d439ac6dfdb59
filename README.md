# miyra-refdrive

miyra-refdrive is the reference driver of a 12-bit, 100 MS/s pipelined ADC on IHP SG13G2 (sg13_hv MOS). It holds Vrefp - Vrefn within 0.49 mV of 1.000 V at every MDAC sampling instant after a start-up calibration. Op-amp A forces a tap of the rppd divider R1 to the 1.2 V bandgap input, so VTOP sits at 1.5 V. R2 gives the six levels of the 3-bit last stage, R3 the comparator and common-mode levels, and a separate unloaded string gives VRN (0.5 V). Each of the Vrefp and Vrefn buffers closes an error-amplifier loop around a replica NMOS follower at one eighth of the current. A PMOS follower drives the shared gate, and the output follower sits outside the loop with an 8-bit trim of its width plus a half cell. A start-up search trims each output against its target through a preamp and StrongARM comparator, twice with swapped inputs, and applies the average.

```
 VREF_IN 1.2V ->[A]-> VTOP 1.5V --+--[R1: tap 4/5 -> A(-)]
                                  +--[R2: taps 5,6,7,9,10,11 of 12]--> VL3[5:0]
                                  +--[R3: 9=VC1P 8=VCM 7=VC1N of 12] [VRN string, unloaded]
   VTOP -> [EA_P]->[PMOS driver]--VGP--+--replica 1/8 --> EA_P(-)
                                       +--output follower, 8+1 bit trim --> VREFP, 20 pF
   VRN  -> [EA_N]->[PMOS driver]--VGN--+--replica 1/8 --> EA_N(-)
                                       +--output follower, 8+1 bit trim --> VREFN, 20 pF
   VREFP/VTOP or VREFN/VRN -> precharge, mux, swap -> preamp -> StrongARM -> cal logic -> level shifters -> trim
```

## 1 Status and results

The project is a first cut in progress. The reference chain (bias, op-amp A, R1, R2, R3), the level shifter, the calibration comparator, the calibration logic and the measurement code are in. The two buffers are not in yet, so the whole circuit does not run and the main row is open. Every open row and part is listed in signoff/pending, which CI prints.

The table below gives each row's figure from the run `signoff run signoff/refdrive.toml` of this commit (its spec/table.md), all on the schematic.

| Row | Limit | Figure | Status |
|---|---|---|---|
| main_typical, ref_error | at most 0.49 mV | not measured | buffers missing |
| pm_opamp_a | at least 60 deg | 58.4 deg at fast (63.5 deg at most) | missed at fast |
| logic_failures | at most 0 | 0 | met |
| every other row | | not measured | listed in signoff/pending |

## 2 Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Verilator and Icarus Verilog, Python 3 with spicelib, numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 3 Commands

The two commands below set up a fresh machine and do the job.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit under its MDAC load at CORNER=typ, with a PNG of Vrefp - Vrefn around the sampling instants (needs the buffers) |
| `make check` | builds the d_cosim library, runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Further targets: `make sizing CORNER=slow` writes gm/ID tables of sg13_hv and sized device cards under build/sizing/, and `make cal CORNER=fast` runs the start-up calibration and prints the codes before and after. `make layout`, `make model` and `make datasheet` are not built yet. `.ci/run` installs what the checks use and calls `make check`.
