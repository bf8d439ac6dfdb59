Design review
=============

1 Cases and their coverage
--------------------------

The plan was reviewed before design work. A second review of the plan added five cases (SR1 to SR5), and a review of the changed plan added DR11 to DR13. The review of the drawn core and of the rows added with it, by reading its changes and the runs named below, added RV1 to RV6. The table below gives each failing case, its severity, the fix and the test or run that covers it. Where that test is not built yet the table says so, and signoff/pending lists it.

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
