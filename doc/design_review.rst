Design review
=============

1 Cases and their coverage
--------------------------

The plan was reviewed before design work. A second review of the plan added five cases (SR1 to SR5), and a review of the changed plan added DR11 to DR13. The review of the drawn core and of the rows added with it, by reading its changes and the runs named below, added RV1 to RV6. A third round, a review of the landed design (LR1 to LR9) and of the plan past the specification (DR14 to DR21), follows them. MD1 came from a mismatch run of the landed design. The table below gives each failing case, its severity, the fix and the test or run that covers it. Where that test is not built yet the table says so, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - Each search returns the floor of its crossing, so averaging whole codes leaves a buffer anywhere in (-1, +0.5] step and the difference up to 1.47 steps.
     - A half-weight cell per buffer; the logic applies a + b + 1 in half steps.
     - logic_sim sweeps the crossing over one step and the comparator offset over +-10 steps for both buffers in both orders (0 failures). The planted fault half_bit_dropped, which drops the half bit from the average, gives 300 failures. The cal bench prints each buffer's error in steps at the applied code at every corner: at most 0.41 step (CI run of 57bb395).
   * - DR2
     - serious
     - The output moves with ln W, so the step is 1.2 to 1.4 times larger at code 0 and grows from slow to fast.
     - Range sized at slow, largest step 0.22 mV at code 0 of fast.
     - The trim bench takes both buffers at all 256 codes from DC sweeps and prints both spans, the largest and the smallest step at every corner. With the drawn core the Vrefp span at slow is 14.79 mV and the Vrefn step at fast 0.260 mV, so trim_range_p and trim_step_n stay open in signoff/pending (CI run of 57bb395).
   * - DR3
     - serious
     - A switched trim cell puts 30 to 120 fC on a capacitive gate, and the slow loop leaves early bits wrong.
     - A PMOS follower of 1 to 1.25 mA drives the shared gate, and the search settles four cycles per bit (2.14 us to READY).
     - The trim bench steps the code 128, 192, 127, 128, 64 through the level shifters and prints each buffer's error 30 ns after each change: 1.57 and 1.55 steps at typ, 1.46 and 1.42 at slow, 1.71 and 1.68 at fast with the drawn core (CI run of e741fc4), against a quarter step, because the replica carries the gate's blip to the error amplifier (trim_settle in signoff/pending, with three attempts). cal_seed prints every strobe of a calibration against the settled value at its codes, and cal lands within 0.41 step at every corner.
   * - DR4
     - serious
     - The random-code load shifts each output at the sampling instant through a capacitive gate.
     - The same low-impedance gate driver, with no capacitor on the gate.
     - top prints shift_p_mv and shift_n_mv, the mean of the sampled outputs under random codes against the idle cycles ahead of each load part, judged by the rows idle_shift_p and idle_shift_n at typ and fast: -0.19 and -0.19 mV at typ, -0.22 and -0.27 mV at fast (CI run of 57bb395). They miss, because the output follower sits outside the loop and the mean load current moves it over its own gm + gmb; both outputs move alike. Listed in signoff/pending.
   * - DR5
     - serious
     - The real kick is 39 to 61 mV, which leaves 0.19 mV in the difference at 33 mS.
     - gm + gmb of 38 mS or more at fast.
     - top prints kick_p_mv, kick_n_mv and the residues at the sampling instants: kicks of -38.5 and 44.6 mV with residues of -0.34 and -0.27 mV at typ, -39.5 and 44.6 mV with -0.41 and -0.39 mV at fast (CI run of 57bb395).
   * - DR6
     - serious
     - The uncalibrated chain (op-amp A offset, R1 and R3 ratios) gives 0.7 to 0.8 mV sigma with small devices.
     - Input pair of 3000 um2 or more, R1 and R3 units of 2000 um2 or more, common centroid.
     - The chain bench holds op-amp A with R1, R2 and R3 at its operating point and prints VTOP - VRN on 30 mismatch samples at typ, judged by chain_sigma (0.15 mV or less): 0.142 mV with the input pair doubled to 1200 um by 5.4 um (CI run of 57bb395). opamp_a_loop prints op-amp A's systematic share of the difference (share_mv) at every corner.
   * - DR7
     - serious
     - Turning the mux to Vrefn pulls charge through the R3 tap and leaves VREFN high at the first strobe.
     - Precharge from the buffer output, 16 cycles after a select change and 8 after a swap.
     - cal_seed runs the whole calibration at typ on mismatch seed 20, which leaves the untrimmed VREFN 0.40 mV below VRN with the drawn core, and prints VREFN - VRN at each strobe against its settled value at the same codes. The largest gap of the Vrefn searches is 0.23 step (row cal_seed_strobe_n, a quarter step at most), and the calibration lands within 0.24 step (row cal_seed_error_n) (CI run of 57bb395).
   * - DR8
     - serious
     - CPU time was planned for the top bench alone.
     - cal without the MDAC load; model on 16 forced cycles; faults on short benches.
     - The whole CI run took about 24 minutes on 8 cores (CI run of e741fc4), with top at 13.9 to 14.4 minutes a corner, cal_seed at 14.4 and cal at 11.9 to 13.0, against the 20-minute limit of a bench run. The same work took about 29 minutes in the CI run of 0de8e5f (top 17.6 to 18.1 minutes, cal 15.8 to 16.8, cal_seed 16.2), which leaves the whole-circuit runs about 2 minutes of margin on a slower machine. scripts/wall_times.py prints every bench's wall time per corner after it. The trim transfer comes from DC sweeps (2 minutes a corner instead of 13), the load cycles run at trtol 25, the calibration runs stop where READY rises, and the benches that are not on the longest path run at nice 10. The model bench takes about 1 minute a corner and model_long under 2 (design notes, sections 1 and 6).
   * - DR9
     - moderate
     - A 0.3 mA preamp has 65 uV of noise, three sigma 0.2 mV.
     - A preamp of about 1 mA, powered down after READY.
     - comparator_noise prints noise_mv at every corner, an estimate from .noise, with the rppd loads' own share: 0.081, 0.072 and 0.090 mV at typ, slow and fast after the input switches were widened and the preamp gates given 0.5 pF each (CI run of e741fc4).
   * - DR10
     - moderate
     - A comparator offset on a buffer that needs +15 mV clips the swapped search at 255.
     - Offset sigma 2 mV and comparator offset 0.5 mV by design.
     - logic_sim runs the clipping case. The offset bench prints both buffers' untrimmed offset over 30 mismatch samples on the schematic core: sigma 1.23 and 1.49 mV (CI run of 57bb395).
   * - SR1
     - serious
     - The width trim is worth I/(gm + gmb) ln W, which grows by 1.38 from -40 C to 85 C, so a correction of 2 mV calibrated cold leaves 0.76 mV hot.
     - Budget the drift; lower offset sigma and a follower bias that holds I/(gm + gmb) over temperature.
     - trim_drift, as DR11.
   * - SR2
     - serious
     - Next-stage comparators switch charge on VC1P, VCM and VC1N; taken from the same string, VRN moves by about 0.8 mV.
     - VRN from a separate unloaded rppd string in divider_r3; top loads VC1P, VCM, VC1N and VL3 with switched comparator and CMFB caps.
     - Built into divider_r3. The top bench loads VC1P, VCM, VC1N and VL3 with nine switched MDAC stages and the last stage at every corner, and its error holds (ref_error 0.163 to 0.368 mV, CI run of 57bb395).
   * - SR3
     - serious
     - Mismatch of the binary cells opens a gap at code 128, up to 0.48 mV at +1 sigma.
     - Thermometer-code the top four bits with equal interleaved cells before drawing refbuf_core.
     - Built: refbuf_core has 15 equal units and the logic decodes the top four bits. logic_sim checks the decode of all 256 codes. The trim_carry bench takes every carry of both buffers on 30 mismatch samples (rows trim_carry_p and trim_carry_n).
   * - SR4
     - serious
     - MDAC clocks running during calibration kick the outputs and the search settles on a wrong code.
     - All MDAC reference switches stay open until READY is high.
     - The port table of the README states that every MDAC reference switch must stay open while READY is low. The top bench calibrates with the MDAC networks left out, which is what open reference switches leave, and closes its reference switches only in the loaded cycles after READY; it fails when READY comes later than planned.
   * - SR5
     - serious
     - The top row can pass on the schematic buffer core while the extracted core misses.
     - The top bench includes the extracted refbuf_core of the same run and fails without it.
     - refbuf_core is drawn (make layout, DRC and LVS clean in signoff/refbuf_core.toml), and signoff/refdrive.toml gives it its layout key with the merged extraction, so top, cal, cal_seed, trim, trim_carry, trim_drift and both loop benches simulate the extracted core in both buffers. A missing extraction fails the run.
   * - DR11
     - serious
     - The width trim is worth I/(gm + gmb) x ln W and rises 1.2 to 1.4 times from -40 C to 85 C, while the threshold offsets it cancels stay put. A one-sigma part calibrated cold is 0.9 to 1.2 mV off hot.
     - Untrimmed offset sized by area to a sigma near 1 mV. A drift bench on a forced offset of three sigma on the difference, in both orders.
     - The offset bench gives the untrimmed sigma, and trim_drift prints the drift at every corner: 2.28 mV at typ, 2.29 mV at slow and 2.31 mV at fast (CI run of 57bb395). It misses, and the design notes (section 3) give the analysis and the temperature-flat coarse trim as the way on (trim_drift in signoff/pending).
   * - DR12
     - serious
     - With followers sized for gm alone a thermometer carry has a sigma of 0.57 step, and averaging a and b across a carry moves the result by half the carry error.
     - Follower and trim cells sized by mismatch, about four times the gate area (2688 um by 1.8 um at code 128, a carry sigma near 0.13 step by hand), and the search judged against carry errors.
     - logic_sim draws cell errors with a carry sigma of 0.3 step on 60 calibrations next to every carry. The trim_carry bench takes both buffers at every code from DC sweeps on 30 mismatch samples at typ with the drawn core and prints the largest of the 15 carry errors, judged as mean plus three sigma against one step: 1.07 steps (Vrefp) and 0.96 steps (Vrefn) (CI run of 57bb395). trim_carry_p misses and is listed; a single carry has a sigma of 0.25 step with the 1.5 um by 0.9 um fingers that the kick sets.
   * - DR13
     - moderate
     - Once every bench takes the extracted core, the untrimmed offset row, which is asked on the schematic, would no longer be measured there.
     - The offset bench keeps the schematic core.
     - The offset command takes every block from signoff but the core, which it takes from circuits/refbuf_core.sp, so the offset rows stay on the schematic core while every other bench holding the core simulates its extraction.
   * - RV1
     - moderate
     - In the kit's model a follower base of 544 fingers carried 2.6 % more current per finger than the 84-finger replica at the Vrefn bias, so the schematic Vrefn buffer sat 2.6 mV high at typ (5.1 mV at slow with the high supply), an offset that the drawn core, extracted finger by finger, does not have.
     - The schematic core gives each follower cell and the replica as single-finger instances with m, as the extraction does.
     - vrefn_loop prints offset_mv at every corner (0.071 to 0.080 mV, CI run of 57bb395), and the offset bench's Vrefn samples centre on zero.
   * - RV2
     - serious
     - The extracted drain nets (about 140 fF on each unit's drain) and the gate's recovery leave a carry unsettled 40 ns after a code change, so the trim staircase read steps of 0.295 and 0.015 mV where the DC transfer has 0.260 and 0.150 mV.
     - The trim transfer comes from DC sweeps of a second chain with VDDA-level lines. The settling stays a figure of its own.
     - trim (transfer and bit settling), trim_settle in signoff/pending.
   * - RV3
     - moderate
     - Magic writes one device per finger, 1031 for each core, which would add about 2000 PSP devices to the whole-circuit benches.
     - scripts/merge_fingers.py merges parallel fingers of one net set into one instance with m and keeps every capacitor; signoff simulates that netlist as the project's own extraction.
     - signoff checks the merged netlist against the schematic and Magic's capacitance in every run of signoff/refdrive.toml; top took 16.5 to 16.7 minutes a corner with it.
   * - RV4
     - serious
     - The per-buffer shift of DR4 comes from the output follower's own output resistance under the mean load current, not from the gate, so a low-impedance gate driver cannot remove it.
     - None within the plan; both outputs shift alike, so the difference moves by under 0.01 mV.
     - idle_shift_p and idle_shift_n, listed in signoff/pending.
   * - RV5
     - moderate
     - The untrimmed offset that a mismatch seed gives depends on the netlist: seed 11 left VREFN 0.49 mV below VRN with the schematic core and 0.83 mV with the single-finger one.
     - The seed of cal_seed was chosen on the drawn core (seed 20), and the bench prints the offset it met.
     - cal_seed prints untrimmed_n_mv beside its rows.
   * - RV6
     - moderate
     - At fast the reference error has under 0.15 mV of margin, and one step of calibration landing decides the row: error-amplifier changes of the drift attempts gave 0.544 mV there.
     - Those changes were taken back.
     - top at every corner (CI run of 57bb395).
   * - LR1
     - serious
     - The calibration trims each buffer to its own target, so VTOP - VRN (op-amp A offset, R1 and R3 ratios) is never corrected: a chain sigma of 0.142 mV, three sigma 0.43 mV, beside a nominal error of 0.369 mV at fast.
     - The product figure becomes the worst nominal error plus three sigma of the chain; op-amp A's offset is cut by area or chopping and the strings are drawn in common centroid.
     - chain prints the sigma of VTOP - VRN on 30 samples (chain_sigma, 0.143 mV in the CI run of 1d9a961). The datasheet gives the product figure per corner (Electrical characteristics) from the same run, and signoff/pending lists it while it exceeds 0.49 mV. The cut of op-amp A's offset and the drawn chain are not built yet.
   * - LR2
     - serious
     - The corners tie ss to -40 C and ff to 85 C, while the trim step is largest at ss and 85 C and the span smallest at ff and -40 C: on the landed design steps of 0.251 and 0.273 mV at ss, 3.135 V and 85 C, ranges of 14.17 and 15.47 mV at ff, 3.465 V and -40 C.
     - Trim rows also at both temperature ends of each corner's process and supply; the k-locked bias holds the trim weight flat.
     - The own rows trim_range_p_temp, trim_step_p_temp, trim_range_n_temp and trim_step_n_temp run the trim bench at -40 and 85 C of every corner (signoff sim of 79a651a: ranges of at least 16.94 mV (Vrefp) and 17.43 mV (Vrefn), steps of at most 0.207 and 0.213 mV).
   * - LR3
     - serious
     - The ADC's clocks may run before READY with only the reference switches open, so comparator, CMFB and flash caps switch on the taps during the searches and move VTOP by about a trim step, which no calibration bench simulates.
     - The calibration benches run with those loads switching, or the port table requires the clocks stopped.
     - Not built yet. cal, cal_seed and top's calibration still run with the MDAC clocks stopped.
   * - LR4
     - serious
     - top runs its 64 cycles as four parts of 16, each from an operating point, while VTOP's wander under the tap loads decays through op-amp A with about 200 ns, and model_long drives VTOP and VRN from ideal sources.
     - Each part starts after three time constants of running tap loads, or one long run shows that the parts agree; model_long gains op-amp A, the strings and their loads.
     - The steady bench runs top's four parts and the same 64 cycles back to back on the same codes at typ (row steady_state, 0.003 mV apart in the CI run of 1d9a961). Its first run found VTOP wandering by 0.6 mV under the tap loads (0.370 against 0.224 mV), and R2 and the R3 level string now hang on a level buffer (Design notes, section 1). model_long runs op-amp A as a model fitted to block runs, the strings, the level buffer and the tap loads over 10,000 cycles.
   * - LR5
     - serious
     - The MDAC load has an ideal virtual ground, so all of Cs (Vref - Vin) arrives within about 40 ps, while a flip-around amplifier draws about half of it during its own settling, about 1.4 to 1.75 times the residue at the sampling instant.
     - A load variant with a behavioural amplifier per stage, judged by an own row at every corner; the locked row keeps the specification's load.
     - The environment bench runs both buffers and the chain under stages with flip-around amplifiers at every corner (row amp_load_error, 0.287 mV at worst in the CI run of 1d9a961). Beside the ideal virtual ground on the same codes it gave 0.171 against 0.165 mV at typ and 0.142 against 0.215 mV at fast before the level buffer, so the late charge did not raise the error as the estimate feared.
   * - LR6
     - moderate
     - READY is never simulated under load: the last Vrefn code lands 40 ns before READY while the trim needs more than 30 ns to settle, and top assumes idle cycles after READY that the port table does not promise.
     - READY after the trim settles, and top's first reference phase right after READY.
     - finish bench, row finish_error: the power-down edge, then load from the first phase after READY; 0.222, 0.090 and 0.284 mV (CI run of 75bf167), 1.21 mV at fast before the comparator's repair. Larger last-code moves stay with trim_settle.
   * - LR7
     - moderate
     - The supply row is taken after READY with the comparator off, while the preamp adds about 1 mA during the 2.1 us of calibration, near 15.6 mA at typ.
     - The calibration's supply is held to the same 15 mA: the Vrefp copy of the lock current 15 % smaller, the lock pair at 18 and 36 fingers and the preamp tail at 0.5 mA.
     - cal prints its mean VDDA current from reset release to READY, judged by the own row cal_supply at typ (14.79 mA in signoff sim of a403f49).
   * - LR8
     - moderate
     - The own runs flagged only error, fatal, time-step and aborted lines, so an operating point that fell back to a transient passed silently.
     - Own runs fail on ngspice's transient-operating-point line.
     - refdrive.corners.ngspice raises on it, and tests/cases/test_ngspice.py runs a deck that forces the fallback and one that converges.
   * - LR9
     - moderate
     - A reset while the ADC samples returns both codes to 128, a step of up to about 4.5 mV; reading where phase 2 starts to fall holds only if the next stage samples there; a clipped search reports nothing.
     - The port table states both timing requirements; a status output reports a clipped search.
     - The README's port table states that the reference switches open before RST_N falls and that the next stage samples before phase 2 starts to fall. The clipped-search status is not built yet.
   * - DR14
     - serious
     - With a mid-code k the step at code 0 and the span are taken at other densities: a base of 270 steps at 62 mV of k gives a code-0 step of 0.26 to 0.27 mV.
     - The landed core stays (base 544) with k locked near 108 mV.
     - The kit DC sweep of make lock_sweep gives 108.3 mV of k and an 82-fold ratio of span to code-0 step at every corner and temperature for the Vrefn-level follower. The trim rows at every corner and both temperature ends (LR2) hold with the Vrefn follower near 105 mV and the Vrefp one near 102 mV (trim, signoff sim of 79a651a).
   * - DR15
     - serious
     - A wider, lower-k follower has 8 to 10 pF of Cgs, where the L 1.2 um and L 1.8 um attempts rang at each kick.
     - No widening; the landed core stays, and top at fast runs first.
     - top at fast with the lock: 0.582 mV on the first cut, 0.385 mV once the Vrefn gate driver runs at 1.5 mA with 10 pF on its EAOUT (signoff sim; Design notes, section 1).
   * - DR16
     - serious
     - A lock pair at the mid-code density and half of it gives the integral of k over that range, 13 to 17 % below k ln 2, so k locks that much high.
     - The pair is centred on the mid-code density (sqrt(2) and 1/sqrt(2) of it), and the tap ratio comes from a kit DC sweep of the pair.
     - make lock_sweep puts the pair difference at k ln 2 within 0.1 % and the locked k within 0.1 mV from -40 to 85 C. trim_drift gives at most 0.121 mV (signoff sim of 79a651a, 2.3 mV before). k_lock prints the locked difference against its tap (lock_error) and the planted fault lock_pair_equal, the pair at equal densities, must fail it.
   * - DR17
     - serious
     - The plan's supply figures were 12.5 to 12.9 mA while top draws 14.58 mA, and a lock pair plus the higher Vrefp current would pass 15 mA.
     - One lock for both buffers, the Vrefn follower's extra current cut and shown by top before the lock lands.
     - top at typ with the cut and before the lock: 13.24 mA and 0.340 mV (signoff sim). With the lock: 14.24 mA at typ (supply_current) and 14.79 mA during calibration (cal_supply), signoff sim of a403f49; the supply bench gives the static current at both temperature ends of every corner, largest at ff and -40 C (19.97 mA).
   * - DR18
     - serious
     - A yield run on DC transfers, static offset and noise cannot see the strobe lag after multi-unit moves, so the worst sample it picks is not the worst part.
     - The Icarus comparator of the yield run decides on v(new) + r (v(old) - v(new)), with r from the trim bench's transient.
     - Not built yet. cal_seed now shows that lag on seed 20 (cal_seed_strobe_n, 0.79 step, listed).
   * - DR19
     - moderate
     - A low-power mode that halves the follower current must re-target the lock near 79 mV, which shrinks the range at slow to about 13 mV.
     - The mode switch re-targets the lock, forces a recalibration, and the datasheet states its range.
     - When the mode is built.
   * - DR20
     - moderate
     - Aggressor edges at every clock edge coincide with the sampling edge, while real logic draws its current 0.2 to 2 ns after the edge.
     - Seeded delays of 0 to 5 ns, plus one edge whose bounce ends 0.5 to 1 ns before the sampling instant.
     - The environment bench runs the MDAC load on a VDDA with seeded bounces after each clock edge and one that ends 0.75 ns before each sampling instant, at every corner (row aggressor_error, 0.361 mV at worst in the CI run of 1d9a961). The psrr bench gives the transfer from VDDA at every corner.
   * - DR21
     - moderate
     - top already takes 14 to 18 minutes a corner against its 20-minute limit, and the lock, the extracted chain and the yield run add CPU.
     - Each change measures top's wall time on a clean clone, keeps every bench run under 15 minutes here, and buys back what it adds.
     - make check prints the wall times of every bench run (scripts/wall_times.py); the README gives top's wall time in the CI run of this landing.
   * - MD1
     - serious
     - A trimmed part moved Vrefp - Vrefn by up to 0.8 mV between -40 C and 85 C, because kit length draws make offsets drift.
     - Vrefn amplifier on the k-locked current.
     - trim_drift_mismatch, 16 samples at typ.
