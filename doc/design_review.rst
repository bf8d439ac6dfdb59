Design review
=============

1 Cases and their coverage
--------------------------

The plan was reviewed before design work. A second review of the plan added five cases (SR1 to SR5), and a review of the changed plan added DR11 to DR13. The table below gives each failing case, its severity, the fix and the test or run that covers it. Where that test is not built yet the table says so, and signoff/pending lists it.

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
     - logic_sim sweeps the crossing over one step and the comparator offset over +-10 steps for both buffers in both orders (built, 0 failures). The cal bench in steps is written but cannot run until the buffers are in.
   * - DR2
     - serious
     - The output moves with ln W, so the step is 1.2 to 1.4 times larger at code 0 and grows from slow to fast.
     - Range sized at slow, largest step 0.22 mV at code 0 of fast.
     - The trim bench steps all 256 codes of both buffers through the level shifters and prints both spans, the largest step and the smallest step at every corner.
   * - DR3
     - serious
     - A switched trim cell puts 30 to 120 fC on a capacitive gate, and the slow loop leaves early bits wrong.
     - A PMOS follower of 1 to 1.25 mA drives the shared gate, and the search settles two cycles per bit (four cycles per bit, 2.14 us to READY). Four units switching at once still leave 0.86 step (Vrefp) and 0.68 step (Vrefn) 30 ns later at typ, because the replica carries the gate's blip to the error amplifier. Listed in signoff/pending (trim_settle).
     - The trim bench steps the code 128, 192, 127, 128, 64 through the level shifters and prints each buffer's error 30 ns after each change (settle_p_steps, settle_n_steps). The cal bench at every corner: 0.21 and 0.36 steps at typ, 0.08 and 0.23 steps at fast (CI run of bea04c5).
   * - DR4
     - serious
     - The random-code load shifts each output at the sampling instant through a capacitive gate.
     - The same low-impedance gate driver, with no capacitor on the gate.
     - top prints shift_p_mv and shift_n_mv, the mean of the sampled outputs under load against the idle cycles ahead of each load part: -0.16 and -0.19 mV at typ, -0.20 and -0.27 mV at fast (CI run of bea04c5), against 0.02 mV. Listed in signoff/pending (idle_shift).
   * - DR5
     - serious
     - The real kick is 39 to 61 mV, which leaves 0.19 mV in the difference at 33 mS.
     - gm + gmb of 38 mS or more at fast.
     - top prints kick_p_mv, kick_n_mv and the residues: kicks of -41.0 and 45.5 mV with residues of -0.31 and -0.27 mV at typ, -42.2 and 47.8 mV with -0.39 and -0.41 mV at fast (CI run of bea04c5).
   * - DR6
     - serious
     - The uncalibrated chain (op-amp A offset, R1 and R3 ratios) gives 0.7 to 0.8 mV sigma with small devices.
     - Input pair of 3000 um2 or more, R1 and R3 units of 2000 um2 or more, common centroid.
     - The chain bench holds op-amp A with R1, R2 and R3 at its operating point and prints VTOP - VRN (diff_mv) on 30 mismatch samples at typ, judged by the row chain_sigma (sigma 0.15 mV or less). It gives 0.165 mV and misses (chain_sigma in signoff/pending). opamp_a_loop prints op-amp A's systematic share of the difference (share_mv) at every corner.
   * - DR7
     - serious
     - Turning the mux to Vrefn pulls charge through the R3 tap and leaves VREFN high at the first strobe.
     - Precharge from the buffer output, 16 cycles after a select change and 8 after a swap.
     - cal records each output against its target at every strobe (strobes.csv); the fixed mismatch seed run is not built yet.
   * - DR8
     - serious
     - CPU time was planned for the top bench alone.
     - cal without the MDAC load; model on 16 forced cycles; faults on short benches.
     - scripts/wall_times.py prints every bench's wall time per corner after the sign-off run in CI.
   * - DR9
     - moderate
     - A 0.3 mA preamp has 65 uV of noise, three sigma 0.2 mV.
     - A preamp of about 1 mA, powered down after READY.
     - comparator_noise prints noise_mv at every corner, an estimate from .noise, with the rppd loads' own share.
   * - DR10
     - moderate
     - A comparator offset on a buffer that needs +15 mV clips the swapped search at 255.
     - Offset sigma 2 mV and comparator offset 0.5 mV by design.
     - logic_sim runs the clipping case. The offset bench prints both buffers' untrimmed offset over 30 mismatch samples.
   * - SR1
     - serious
     - The width trim is worth I/(gm + gmb) ln W, which grows by 1.38 from -40 C to 85 C, so a correction of 2 mV calibrated cold leaves 0.76 mV hot.
     - Budget the drift; lower offset sigma and a follower bias that holds I/(gm + gmb) over temperature.
     - trim_drift, the same case as DR11.
   * - SR2
     - serious
     - Next-stage comparators switch charge on VC1P, VCM and VC1N; taken from the same string, VRN moves by about 0.8 mV.
     - VRN from a separate unloaded rppd string in divider_r3; top loads VC1P, VCM, VC1N and VL3 with switched comparator and CMFB caps.
     - Built into divider_r3 and the top bench's load; the top bench cannot run until the buffers are in.
   * - SR3
     - serious
     - Mismatch of the binary cells opens a gap at code 128, up to 0.48 mV at +1 sigma.
     - Thermometer-code the top four bits with equal interleaved cells before drawing refbuf_core.
     - Built: refbuf_core has 15 equal units and the logic decodes the top four bits. logic_sim checks the decode of all 256 codes. The trim_carry bench takes every carry of both buffers on 30 mismatch samples (rows trim_carry_p and trim_carry_n).
   * - SR4
     - serious
     - MDAC clocks running during calibration kick the outputs and the search settles on a wrong code.
     - All MDAC reference switches stay open until READY is high.
     - The top bench keeps its MDAC clocks off until 20 cycles after the planned READY with the networks connected, and fails when READY is later; cannot run until the buffers are in.
   * - SR5
     - serious
     - The top row can pass on the schematic buffer core while the extracted core misses.
     - The top bench includes the extracted refbuf_core of the same run and fails without it.
     - Not built yet (layout and extracted_top in signoff/pending).
   * - DR11
     - serious
     - The width trim is worth I/(gm + gmb) x ln W and rises 1.2 to 1.4 times from -40 C to 85 C, while the threshold offsets it cancels stay put. A one-sigma part calibrated cold is 0.9 to 1.2 mV off hot.
     - Untrimmed offset sized by area to a sigma near 1 mV. A drift bench on a forced offset of three sigma on the difference, in both orders.
     - The offset bench gives the untrimmed sigma, and trim_drift prints the drift at every corner. It misses (4.35 mV at typ), and the design notes (section 2) give the analysis.
   * - DR12
     - serious
     - With followers sized for gm alone a thermometer carry has a sigma of 0.57 step, and averaging a and b across a carry moves the result by half the carry error.
     - Follower and trim cells sized by mismatch, about four times the gate area (2688 um by 1.8 um at code 128, a carry sigma near 0.13 step by hand), and the search judged against carry errors.
     - logic_sim draws cell errors with a carry sigma of 0.3 step, clipped at three sigma, on 60 calibrations next to every carry, and prints carry_worst_steps. The trim_carry bench takes both buffers at every code from DC sweeps on 30 mismatch samples at typ and prints the largest error of the 15 carries against the mean step of the 16 codes around each (carry_p_steps, carry_n_steps). The rows trim_carry_p and trim_carry_n hold the mean plus three sigma to one step: 0.90 and 0.90 step, met. The single carries have a sigma of 0.25 and 0.26 step with the present 1.5 um by 0.9 um fingers.
   * - DR13
     - moderate
     - Once every bench takes the extracted core, the untrimmed offset row, which is asked on the schematic, would no longer be measured there.
     - The offset bench keeps the schematic core.
     - offset names no layout. The core is not drawn yet (layout in signoff/pending).

