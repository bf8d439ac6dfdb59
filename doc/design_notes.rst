Design notes
============

1 Failures met and their fixes
------------------------------

Each failure met on the way is listed below with its cause and fix. Where a block needed several attempts, each attempt is a row of its own, with the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The gm/ID sweep gave a largest gm/ID of 3.3 for sg13_hv_nmos.
     - The drain and body sources of the sweep had the PMOS signs, so the body was forward biased and the drain below the source.
     - The sources take the device's own sign; the NMOS table now peaks in weak inversion as expected.
   * - The kick measurement read 41 mV for a known 45 mV kick.
     - The value before the kick was read at the phase-2 clock crossing, after the kick had begun.
     - Each kick is referred to the previous sampling instant, where the output is settled.
   * - Every corner of every landed bench ran at 3.3 V, so the recorded 58.4 degrees of op-amp A at fast was taken at the wrong supply.
     - Each deck set its own ``.param vdd=3.3``, which comes after the corner's parameter and overrides it.
     - The benches set no supply parameter. Op-amp A gave 58.4 degrees at fast with the right supply too.
   * - Op-amp A missed 60 degrees at fast (58.4 degrees) and its loop gain fell to 86.6 dB there, which put VTOP 47 uV low.
     - The mirror M3 and M4 sat only 16 mV beyond saturation at fast, and its gate capacitance put a pole near the crossing.
     - Attempts at fast: a longer nulling resistor alone (61.9 and 65.3 degrees, gain unchanged), a larger Miller cap alone (66.9 degrees, gain unchanged), a shorter mirror (67.7 degrees, rejected for its offset), a higher cascode gate (cascode into triode, 87 to 91 dB). The fix widens the mirror to 60 um at 26 um and the cascodes to 40 um, shortens the cascode bias diode to 5 um, and sets 2.9 kOhm with 15 pF. The bias gate of the output stage gets 5 pF to VDDA against bias noise. Fast now gives 68.4 degrees and 103 dB.
   * - The trim range at slow and the code-0 step at fast could not both be met with the output follower sized for gm alone (1584 um by 0.7 um, 528 steps at code 128): 14.9 mV against 16, and 0.250 mV against 0.25.
     - The step follows I/(gm + gmb) over W. It grows 24 % from slow to fast and is largest at code 0, so the ratio of the span to the largest step is fixed by the inversion level and the step count, not by the width.
     - Kit DC sweeps of finger arrays set L to 1.8 um and 672 fingers of 4 um at code 128 (2688 um at 4.2 mA). The ratio rose from 59 to 72, which leaves 16.7 mV at slow and 0.234 mV at fast. gm + gmb at fast falls to 35.8 mS.
   * - The cal comparator had never been simulated. ngspice stopped on duplicate device names (XMN_enpb and seven more).
     - The complement inverters and the NOR devices of the same nets were given one name.
     - The NOR devices on PD are named _enpd and _ennd, and the complement inverters _tgtpb and _tgtnb. ``m=100`` on its tail source became one device of 100 fingers.
   * - The d_cosim library scrambled the trim lines once the logic had 46 outputs.
     - The shim reads each output bit with a shift of a 32-bit integer, so bits above 31 of one port are read wrongly.
     - The cosimulation wrapper gives two output ports of 23 bits. The build script checks the order in which the shim takes them.
   * - The trim bench took about 2.7 s per code with an operating point for each of 256 codes, and a DC sweep from code 0 fell back to a transient operating point.
     - Every code change flips level-shifter latches, which the Newton solution from the previous point cannot follow, and the start at code 0 did not converge.
     - Two DC sweeps from code 128, where the operating point converges, down to 0 and up to 255.
   * - Vrefp error amplifier, first cut as a plain five-transistor OTA: loop gain 48.9 dB, offset -0.34 to +0.70 mV from corner to corner, trim-step settling 26.8 ns.
     - The pair's output conductance set the gain, and the driver's gate sits 0.1 to 0.24 V off the mirror diode's level.
     - NMOS cascodes on the pair, biased from a diode stacked on the tail diode (2 um by 2 um, so the cascodes keep 0.41 V of margin at slow). Loop gain 60 dB.
   * - Vrefp loop with 3 pF, then 2.5 pF, at the EA output: 60.3 and 56.3 degrees at fast. With 1.2 kOhm in series the trim steps rang near 100 MHz and took 41 to 47 ns.
     - The load mirror's pole at 40 to 50 MHz at fast, and above the zero a loop gain that flattens near 0.6.
     - 490 Ohm in series with 2.5 pF: 70.3, 74.9 and 65.6 degrees, a trim unit settles in 17.4 ns at typ.
   * - Vrefp sinks from 10 um by 2 um fingers gave a ratio sigma of 0.31 % over 100 samples, and a mirror ratio of 5.25 gave 4.39 to 4.45 mA.
     - The kit applies 3 nm of length mismatch to every instance, worth 0.15 % at L = 2 um. The sinks' higher drain voltage added 4 %.
     - Fingers of 20 um by 4 um, the output sink as 8 repeated replica units (0.13 %), mirror ratio 5.
   * - Vrefn loop, first cut (4.5 pF, mirror 16 um by 4 um): 59.9 degrees at fast. A mirror of 8 um by 2 um gave 69 to 71 degrees but 24.6 ns of trim-step settling. A 2 pF cap with a series resistor crossed at 119 MHz at slow with 7 degrees.
     - The long mirror's pole near 25 MHz. The series zero flattened the gain near 0 dB up to 100 MHz.
     - Mirror 6 um by 1.5 um and 3.3 pF: 67.3, 68.2 and 65.8 degrees, a trim unit settles in 19.8 ns at typ. An input pair of 300 um by 1.5 um lost 6 degrees and was not kept.
   * - The calibration searches of both buffers ran to the ends of the code range. The comparator tripped at INP - INN of about -22 mV.
     - The SR latch loaded SA_ON with a 6 um PMOS gate and SA_OP with a 4 um one, and the StrongARM, driven from the preamp outputs at about 0.8 V, has too little gain to overcome that.
     - Both latch inputs now carry 6 um. The trip point moved to within 0.2 mV. Cal at typ then gave 0.38 steps on Vrefp.
   * - Cal at typ still leaves Vrefn 3.1 steps (0.48 mV) below its target. Both searches take the same path, so the comparator offset is not the cause.
     - Near the threshold the comparator alternates its decisions (-0.2, -0.1, 0, +0.1 and +0.2 mV gave 1, 0, 1, 0, 1), a memory of 0.3 to 0.5 mV in the direction opposite to the previous decision. The search sees it the same way with and without the swap, so the average keeps it. 5 pF on VRN against the kickback changed nothing and was taken out.
     - Open: the latch and its reset are being reworked (cal_error_n in signoff/pending).
   * - The trim bench gave a Vrefn error of 0.49 mV (3.7 steps) 20 ns after four thermometer units switched, against a quarter step.
     - The charge of the switched cells lands on the shared gate, and the loop takes about 30 ns to absorb it.
     - The search settles for two cycles per bit (READY at 2.14 us at typ).
   * - The first top run could not find its operating point.
     - Every MDAC sampling cap floated with all switches open at time zero.
     - Phase 1 is closed at time zero.
   * - With the MDAC clocks running from time zero the top bench needed over 20 minutes at typ. 300 ns with the clocks running took 377 s against 111 s with them still.
     - About 1400 PSP devices at about 25 ms a time point, and switching every cycle forces steps of about 20 ps.
     - The top bench calibrates with the MDAC networks connected and still, then runs its 64 loaded cycles as four parts of 16, side by side, from the calibrated codes held by sources. The logic only holds its codes after READY.
   * - Top at typ, attempt 1 (shared gate as planned): error 25.2 mV. Before each sampling instant Vrefp sat 2 to 9 mV high and Vrefn 3 to 7 mV low.
     - Each MDAC kick pulls the shared gate by about 20 mV through the Cgs of the follower (2688 um by 1.8 um). The replica passes that to the error amplifier, and the loop is still recovering at the next sampling instant.
     - Attempt 2: the replica gate gets a driver of its own from EAOUT (12 % of the follower gate driver at the same density). First load part at typ: 17.5 mV. Caps on the bias lines (10 pF on IB and on the sink gate lines) gave 18.3 mV and were taken out.
   * - Top, attempt 3: 20 pF of cap_cmim on the follower gate, with the replica on its own driver. First load part at typ: 7.2 mV worst, Vrefp residue 0.85 mV, Vrefn -6.5 mV. 40 pF with 2.6 kOhm between EAOUT and the driver gave 5.9 mV and a worse Vrefp, and was not kept.
     - The follower gate still moves by several mV, partly through the driver's own Cgs into EAOUT. The Vrefn follower cuts off on its positive kick, and the gate then recovers with an undershoot of about 2 mV.
     - Open (main_typical and ref_error in signoff/pending): the gate of a follower sized for the trim law and matching needs a far stiffer drive than a 12 mS PMOS follower, for example a flipped voltage follower or a smaller follower with the trim in a separate device.
   * - The CI run gave an untrimmed Vrefp offset sigma of 3.21 mV over 30 samples, against 0.79 mV with the shared gate.
     - The replica's own gate driver (120 um at L 0.4 um) and its current source are small, and their Vsg mismatch against the follower gate's driver adds to the offset.
     - Open (offset_sigma_p in signoff/pending): the replica driver and its source need the area of a matched pair.
   * - In the CI run top, cal at slow and trim at slow passed their time limits.
     - Every run of the whole analog top carries about 1400 PSP devices at about 25 ms a time point, and the runs share 8 cores.
     - Open (bench_wall_time in signoff/pending).

   * - A short bench of both buffers under the MDAC load at code 128 (scratch runs, typ) reproduced the top figure of attempt 3: Vrefn 4 to 6 mV low at the phase-2 clock crossing, Vrefp 0.5 to 0.7 mV.
     - Two causes. The reference switches of the load push their own channel charge into VREFP and VREFN while their gates fall, so a reading at the middle of the edge carries about 2.5 mV of the switches' charge. And with 16 pF of follower Cgs on the gate, the follower gate and the error amplifier rang for several ns after each kick.
     - top reads the references where phase 2 starts to fall (1 % of its swing) and prints the mid-edge error beside it. The follower became 1.5 um fingers at L 0.9 um (Cgs about 3 pF), the gate capacitors and the replica drivers went, so the replica shares the gate again, and plain capacitors on both error-amplifier outputs keep the gate driver from turning inductive. Short bench: 0.14 to 0.40 mV loaded against idle.
   * - Attempts on the follower gate in the short bench, L 1.2 um: a gate capacitor of 5, 10, 20, 40 and 80 pF gave 2.4, 2.4, 1.8, 1.1 and 0.67 mV, with or without the replica's own driver. A stiff EAOUT and no gate capacitor gave 1.6 mV.
     - Between a stiff gate and a gate that is a pure capacitor at the kick's frequencies, the driver's restoring current shifts the mean of the gate by a fraction of each kick. At L 1.2 um the follower's Cgs and its lower fT leave the gate and the output ringing past the sampling instant.
     - L 0.9 um with no gate capacitor (above).
   * - The trim range at slow falls to 14.7 mV (Vrefp) and 15.5 mV (Vrefn, at 5.2 mA) with the follower at L 0.9 um (kit DC sweeps), against 16. At L 1.2 um and 4.0 and 4.2 mA it held 17.0 and 16.3 mV.
     - The ratio of the span to the code-0 step falls at short L, where velocity saturation makes the step grow faster than the span with the inversion level. At 0.9 um it is 66 against 68 at 1.2 um and 72 at 1.8 um, and the spread from slow to fast asks for about 85.
     - Open (trim_range_p and trim_range_n at slow, in signoff/pending). A longer follower rings the gate at each kick (row above), so the way on is a trim whose weight does not follow I/(gm + gmb), for example the temperature-flat coarse trim of the drift case.
   * - The R3 taps jumped by 60 to 150 mV at each phase 2 and VTOP by 4 mV.
     - The comparator and CMFB caps of nine stages land on undecoupled taps.
     - 10 pF on each R3 tap.
   * - VTOP still wandered by up to 0.5 mV from cycle to cycle, which moves Vrefp fully and Vrefn by a third.
     - The six flash caps, which sample one input, and the R3 caps send their charge on through the strings, and op-amp A has about 1 MHz of loop bandwidth, so VTOP sees its output impedance.
     - 50 pF on each R2 tap and 20 pF on each R3 tap halve the wander. top at typ: 0.587 mV before, 0.447 mV after (signoff sim, main_typical met).
   * - Large code moves (128 to 192, 127 to 64) left 0.1 mV (0.78 step) at the strobe 30 ns later in the trim bench, against a quarter step.
     - The switched cells put their drain charge on the shared gate, the replica carries it to the error amplifier, and the loop, now at 7 to 10 MHz, takes about 20 ns to give it back. A replica on its own driver (a scratch run) settles in time, but its driver pair brought 3.2 mV of offset sigma before, and the output follower shares the replica's gate by design.
     - Open as a figure of the trim bench (settle_p_steps). The search is not hurt at typ: cal gives 0.31 and 0.30 steps.
   * - With the gate drivers at 1.5 mA the Vrefn output was still 0.15 to 0.35 mV low at the sampling instant. Driver currents of 1 to 2.5 mA and a larger EAOUT capacitor changed nothing.
     - The output itself settles its kick with about 1 ns, slower than C/(gm + gmb) of the follower.
     - The Vrefn follower runs at 5.2 mA and its driver at 1 mA, the Vrefp driver at 1.25 mA: short bench 0.26 to 0.34 mV against 0.41 to 0.45 mV, supply 14.6 mA.
   * - The untrimmed Vrefp offset sigma of 3.21 mV (CI run of b5b1d14).
     - The replica's own small gate driver.
     - The replica shares the follower gate again: 1.18 mV (Vrefp) and 1.62 mV (Vrefn) over 30 samples at typ (signoff sim of a3af52e).
   * - The comparator's memory of its previous decision (0.3 to 0.5 mV) left Vrefn 3.6 steps off after calibration.
     - The latch, its reset and its loads were unbalanced.
     - NMOS StrongARM with switches in its drains, equal inverter loads and an NMOS down-shifter. Alone it gave a mean trip within 6.5 uV and 64 of 64 memory-test decisions right at every corner. cal at typ: 0.31 and 0.30 steps (signoff sim).
   * - top ran for 19.3 minutes at typ beside cal and trim (signoff sim of a3af52e), most of it in the calibration run, and the trim staircase at slow passed 30 minutes in CI.
     - About 1400 PSP devices at about 25 ms a time point, with a step limit of 200 ps and a 15.5 us staircase.
     - The calibration transients of top and cal take steps of up to 500 ps (same codes and errors at typ), the calibration run of top leaves out the MDAC networks, whose reference switches are open until READY, and the staircase holds each code 40 ns (same range and steps at typ).
   * - In the CI run of 182ea70, top, cal and trim ran past their time limits at slow, while typ and fast finished in 9 to 12 minutes.
     - At -40 C the sparse matrix factorization of the analog top took about 100 times as long as at 27 C (169 s against 1.6 s over the first 20 ns of cal, with the same number of iterations). The cause inside the solver was not traced.
     - ``rshunt=1e12`` in the simulator options (1 TOhm from every node to ground): the same 20 ns took 15 s. KLU gave 16 s as well.
   * - The chain bench gave a sigma of 0.165 mV on VTOP - VRN over 30 mismatch samples at typ, against 0.15 mV. Other draws gave 0.173 mV (30 samples) and 0.162 mV (100 samples).
     - Op-amp A's input offset has a sigma of 0.15 to 0.16 mV and reaches the difference as 5/4 x 2/3 of itself, 0.126 mV over the 100 samples. The R1 ratio adds 0.069 mV and the VRN string of R3 0.075 mV, so the op-amp share must come down to about 0.11 mV.
     - Scratch runs with the mismatch of single devices turned off put 0.138 mV of input sigma on the pair and 0.11 mV on the mirror. The pair doubled to 1200 um by 5.4 um gave 0.142 mV, but its gate capacitance on the R1 tap left 59.1 degrees at fast, so Cc went from 15 to 20 pF (65.2 degrees at fast, crossing 0.80 MHz against 0.87). A mirror of 92 um by 40 um as well gave 0.132 mV but 56 to 60 degrees at fast, and was not kept. chain at typ: 0.142 mV (signoff sim).
   * - LVS of the first full drawing of the buffer core: the 84 replica fingers came out with drain and source both on REP, and the DREP net had no follower on it.
     - The placement pattern named each cell by its drain net, except the replica cells, which it named by their source net, so their drain strips also landed on the REP track.
     - Replica cells are named by their drain net (DREP) and take REP as source. LVS then matched.
   * - DRC of the same drawing: four M1.b markers, notches of 0.14 um at the corners of the substrate ring.
     - The tap Metal1 stopped 70 nm short of its Activ at the ends of the top and bottom sides, where the left and right sides met them.
     - Every tap's Metal1 covers its whole Activ. DRC clean.
   * - The extracted core coupled REP to OUT with 276 fF, mostly between their neighbouring Metal2 tracks. OUT takes every MDAC kick, and REP feeds the error amplifier.
     - Each row had its OUT and REP tracks side by side.
     - The REP track runs between the DBASE and DREP tracks, whose switches hold them near VDDA. The coupling fell to 55 fF.
   * - The schematic Vrefn buffer had +2.6 mV of systematic offset at typ (5.1 mV at slow with the high supply, 1.2 mV at fast with the low supply, crossing runs), while Vrefp had 0.1 mV and the extracted core gave 0.07 mV for Vrefn (vrefn_loop, signoff sim).
     - In the kit's model a device of 544 fingers drew 2.6 % more current per finger than one of 84 fingers at the Vrefn bias (2.7 V across the follower), and nothing at the Vrefp bias (1.7 V). Magic extracts one device per finger, which has no such term.
     - The schematic core gives each follower cell and the replica as single-finger instances with m, as the extraction does. LVS still matches. Offset at typ over 30 samples: sigma 1.23 and 1.49 mV, Vrefn from -2.5 to +3.6 mV (signoff sim).
   * - With the extracted core in place, the trim staircase read a largest Vrefn step of 0.295 mV at fast next to a smallest of 0.015 mV, while a DC sweep of the same core gave 0.260 and 0.150 mV.
     - Each code was read 40 ns after it was applied. The extracted drain nets (about 140 fF on each unit's drain, against the 15 fF estimate) and the gate's slower recovery left each carry unsettled at the reading (settle_n_steps 1.68 at fast, against 0.75 with the estimated loads).
     - The trim bench takes the transfer from two DC sweeps of a second copy of the chain and both buffers, whose trim lines come at VDDA levels from the code (benches/trim_lines.sp, shared with trim_carry), and keeps the transient through the level shifters for the bit settling. The bench now takes 2 minutes instead of 13.
   * - Trim rows with the drawn core, DC sweeps: Vrefp range 14.79 mV at slow (16 asked) with a largest step of 0.240 mV at fast, Vrefn 16.09 mV at slow with 0.260 mV at fast (0.25 asked).
     - The rows ask for a span at slow of at least 64 times the largest step at fast. Both buffers give about 62: the step follows I/(gm + gmb) over W and is largest at code 0, and the span falls 25 % from fast to slow. The schematic core of the last landing met trim_step_n only through the finger-count term of the kit's model (row above).
     - Open (trim_range_p, trim_step_n in signoff/pending). The Vrefn follower at 4.8 mA instead of 5.2 mA (sink gate line 24 um instead of 26 um) gave a step of 0.2507 mV at fast and a span of 15.53 mV at slow, so both rows missed, and it stays at 5.2 mA (signoff sim of a copy of 3db3a18). The attempts on the follower's length are the rows on the trim range above.
   * - trim_drift, first cut, on forced offsets of +2.48 mV (Vrefp) and -3.51 mV (Vrefn), 2.1 times the offset sigmas of 1.18 and 1.67 mV, and on the mirrored pair: 4.45 mV at typ, 3.23 mV at slow and 6.45 mV at fast, against 0.49 mV.
     - The width trim's weight grows 1.40 times from -40 C to 85 C at typ (19.1 to 26.9 mV below mid code), so a correction calibrated cold is 40 % too large hot and one calibrated hot is 29 % too small cold. In the mirrored polarity the Vrefn systematic offset of that core (next row) added to the forced one, and that polarity set the figure.
     - Attempts 1 to 3 below lower the untrimmed offset sigma by error-amplifier area.
   * - Vrefn sits high untrimmed with no mismatch: +1.4, +3.0 and +5.5 mV at -40 C (slow, typ, fast), falling to +1.0, +2.2 and +4.3 mV at 85 C. The error amplifier's share is below 0.1 mV, the rest lies between the replica and the follower.
     - At 2.7 V of drain-source voltage the kit's sg13_hv_nmos carries more current per finger in an instance of more fingers: 7.06, 7.09 and 7.30 uA for 1, 84 and 544 fingers at equal bias and -40 C (kit DC sweep). At 1.75 V, where the Vrefp follower runs, they agree within 0.01 %. The replica has 84 fingers and the follower base 544.
     - An output sink of eight repeated replica units, tried first, changed nothing, because the sinks already hold 8:1 within 0.02 %. The core's cells are now single-finger instances with m, as the drawn core extracts (the row on the schematic Vrefn offset above), and trim_drift at typ fell from 4.35 to 2.16 mV (signoff sim).
   * - trim_drift, attempt 1: error-amplifier input pairs of 400 um by 4 um (Vrefp, from 100 um by 4 um) and 400 um by 2 um (Vrefn, from 200 um by 1 um). Offset sigma 1.09 and 1.46 mV (offset bench, 30 samples at typ), trim_drift 4.25 mV at typ.
     - Kit mismatch samples of the chain with both buffers (60 per group at typ, mismatch on one group of devices at a time) put most of the sigma in the replica against the follower of refbuf_core: 1.08 mV (Vrefp) and 0.95 mV (Vrefn). Before this attempt the pairs gave 0.53 and 0.64 mV, the loads 0.53 and 0.45 mV and the sinks 0.15 and 0.32 mV. The gate drivers, cascodes and bias gave 0.01 mV or less.
     - Kept. The pairs now give 0.26 and 0.30 mV. Phase margin at fast 70.1 degrees (Vrefp) and 71.8 degrees (Vrefn), from 81.7 and 80.2.
   * - trim_drift, attempt 2: Vrefp load mirror of 69 um by 3 um (from 46 um by 2 um), Vrefn fold sinks of 360 um by 8 um (from 180 um by 4 um) with their bias devices at the same length. Offset sigma 1.08 and 1.38 mV, trim_drift 4.13 mV at typ, Vrefp phase margin 65.7 degrees at fast.
     - The loads' share fell to 0.20 mV (Vrefp) and 0.32 mV (Vrefn), but the core still dominates. Twice the area in the Vrefn sinks moved their share only from 0.32 to 0.30 mV, because the kit draws its 3 nm of length mismatch once per instance, and was not kept.
     - The Vrefp mirror cost 4.5 degrees of phase margin for 0.01 mV of sigma (attempt 3).
   * - trim_drift, attempt 3: attempt 2 without the Vrefp mirror change. Offset sigma 1.09 and 1.38 mV, forced offsets of 2.29 and 2.90 mV, trim_drift 4.13 mV at typ, 3.01 mV at slow and 6.16 mV at fast. Phase margin at fast 70.1 and 71.4 degrees.
     - With no mismatch left in the error amplifiers and sinks, the core's 1.08 and 0.95 mV would still leave a drift near 2 mV, and the Vrefn systematic offset moves by 0.8 mV (typ) and 1.2 mV (fast) over the range on its own.
     - Best figure of the three attempts. The Vrefn pair was then taken back (next row).
   * - The trim bench at typ gave 1.11 steps (Vrefn) at the strobe 30 ns after four trim units switched, against 0.68 before attempt 1. Vrefp improved from 0.86 to 0.56 steps.
     - The Vrefn pair of attempt 1 (400 um by 2 um) slowed the Vrefn loop's settling (the fold sinks of attempt 2 alone changed it by 0.01 step). Trim settling bears on every calibration (design review, DR3), while the pair took only 0.1 mV off a trim_drift figure that misses by eight times.
     - The Vrefn pair went back to 200 um by 1 um, the rest of attempt 3 stays. Offset sigma 1.09 and 1.57 mV, trim_drift 4.35 mV at typ, 3.13 mV at slow and 6.26 mV at fast, phase margin at fast 70.1 and 79.7 degrees. At typ the trim bench leaves 0.54 and 0.68 steps at the strobe, and cal lands within 0.07 and 0.19 steps. VDDA current of the buffers up by 6 uA (vrefp_loop and vrefn_loop at fast). The row stays open (trim_drift in signoff/pending), with the analysis in section 3.
   * - The CI run of 61e7f31 gave a ref_error of 0.544 mV at fast (0.49 allowed), against 0.368 mV from the same circuits without the error-amplifier changes of the trim_drift attempts (signoff sim of e3562f4).
     - The attempts' larger Vrefp pair and Vrefn fold sinks moved the calibration at fast by a step (code_p 127.5 against 126.5) and the static error after it from 0.07 to 0.11 mV. The fast corner has under 0.15 mV of margin, so one step of landing decides the row there.
     - Both error amplifiers went back to their sizes before the attempts: the attempts took only 0.1 to 0.3 mV off a trim_drift figure that misses by four times. Their offset sigmas (1.23 and 1.49 mV with the single-finger core) set the drift bench's forced offsets again.
   * - The rows idle_shift_p and idle_shift_n, new in this landing, miss: the mean of each output at the sampling instants under random codes sits 0.19 mV (typ) and 0.22 and 0.27 mV (fast) below the idle cycles, against 0.02 mV (CI run of 57bb395).
     - The output follower sits outside the loop, so the mean current that the MDAC load draws moves it over its own output resistance, 1/(gm + gmb), whatever the gate does. The gate attempts above (gate capacitors of 5 to 80 pF, the replica on its own driver, L 0.9 um against 1.2 um, driver currents of 1 to 2.5 mA) moved the loaded-against-idle error between 0.14 and 2.4 mV but never below 0.1 mV. Both outputs shift alike, so the difference moves by under 0.01 mV at typ.
     - Open (idle_shift_p and idle_shift_n in signoff/pending). Only a follower with several times its gm, or the load's mean current taken inside the loop, would meet 0.02 mV per buffer.
   * - The row trim_carry_p, new in this landing, misses: mean plus three sigma of the largest carry error over 30 samples is 1.07 steps for Vrefp, against 1 (0.96 for Vrefn), with the drawn core (CI run of 57bb395).
     - A single carry has a sigma of 0.25 step, about twice the 0.13 step planned, because the unit cells are 16 fingers of 1.5 um by 0.9 um, about 5.3 times less gate area than the 4 um by 1.8 um fingers of the plan. The largest of 15 carries then comes near one step in some samples.
     - Open (trim_carry_p in signoff/pending). The follower lengths tried above set the area: L 1.8 um with 4 um fingers had the area, and rang the gate at each kick; L 1.2 um rang as well. The carry error stays a figure of the drawn core until a follower can be made both large and fast.
   * - The r2_taps operating point converged only through ngspice's transient fallback (a note of every CI run since the bench landed).
     - Every switch of the last-stage load was open at time zero, so the comparator caps had no DC path.
     - Phase 1 is closed from time zero, as in the top bench's load. The operating point now converges by gmin stepping, and the tap error at typ is 2.42 mV (signoff sim, against 2.16 mV before, 10 mV allowed).
   * - The CI run of 364b930 ended after 1454 s with the spec check failed, although three clean-clone runs of the same commit here had ended in SIGNOFF OPEN. The part of its log on record holds only the notes, not the failed item.
     - The likeliest cause is a time-out. signoff gives each bench run one of the 8 cores, but top then runs its four load parts side by side, so from the end of its calibration about 17 simulations shared 8 cores. Here top took 16.5 minutes a corner and cal_seed 17.4 against a limit of 20.
     - The load cycles are LTE-bound, and ``trtol=25`` cut their CPU time by 40 % for at most 0.007 mV at the sampling instants (one load part at typ, against trtol 7). The calibration runs are bound by the logic's events, so trtol left their 27,201 time points and every strobe the same. They now stop where READY rises (cal runs on to 2.6 us after reset release if READY is late), and cal_seed's settled points run as three decks side by side. A failed ``make check`` now ends by repeating the misses that are not on the pending list. A CI run of 8509a48 here, with other simulations beside it, still timed out top at all three corners (its calibration runs took 14.6 to 16.7 minutes, then the load parts shared the cores with cal and cal_seed), so the benches off the longest path (trim_drift, model, model_long, offset, logic_flow) now run at nice 10. The CI run of e741fc4 then took about 24 minutes, with top at 13.9 to 14.4 minutes a corner and cal_seed at 14.4.
   * - comparator_noise, attempt 1: the stretch row missed at fast with 0.101 mV (0.091 mV at typ, 0.080 mV at slow, 0.103 mV at fast with the low supply). The mux and precharge NMOS went from 2 um to 4 um: 0.0946 mV at fast, 0.0859 mV at typ and 0.0769 mV at slow (signoff sim).
     - The per-device spectra of the .noise run at fast, integrated from 10 kHz to 10 GHz, put 48 % of the output noise power in the NMOS halves of the four switches in the signal path (XMN_bufp, XMN_bpos, XMN_tgtp, XMN_tneg), 10 % in their PMOS halves, 24 % in op-amp A on VTOP, 10 % in the preamp pair and 3 % in the bias. The switches and the preamp's input capacitance set the input pole, so their noise behaves like kT/C. The wider switches lowered their own noise by only 12 % (35 to 31 uV each) and raised the bandwidth from VBUFP from 43.9 to 56.7 MHz, over which every other source integrates.
     - Not kept. Scratch runs of the comparator alone at fast (input steps of 2 mV, then 20 uV, and 1 uV ramps in both directions) moved the trip point from 5.5 to 14 uV on the Vrefn pair and from 2.5 to 5.5 uV on the Vrefp pair, and 16 of 64 small decisions after a large one came out wrong (none before). Lower switch resistance lets more of the strobe kick, which the preamp sends back to its gates, reach the VRN tap.
   * - comparator_noise, attempt 2: the switches of the earlier size and 0.5 pF of cap_cmim on each preamp gate (INP and INN), which lowers the input pole. 0.0930 mV at fast, 0.0832 mV at typ and 0.0729 mV at slow (signoff sim).
     - The caps bound the kT/C noise that the switches leave on the gates and filter the op-amp A noise above the pole, at the cost of the bandwidth from VBUFP (35.5 MHz at fast, 31.9 MHz at typ). The trip point at fast fell to 0.5 uV on both pairs, and cal at fast gave the same codes as before (READY at 2.136 us, 0.021 and 0.053 steps). But the residue of a 2 mV input step at the next strobe rose from 3.8 to 6.0 uV at typ on the Vrefn pair, and 32 of 64 small decisions came out wrong at typ against 16.
     - Not kept, because the comparator's memory grew.
   * - comparator_noise, attempt 3: the 4 um NMOS switches of attempt 1 and the 0.5 pF gate caps of attempt 2. 0.0895 mV at fast, 0.0810 mV at typ and 0.0723 mV at slow (signoff sim). At the crossings 0.0718 mV (ss, 3.465 V), 0.0908 mV (ff, 3.135 V), 0.0794 mV (ff with wcs passives) and 0.0842 mV (ss with bcs passives).
     - The switch share fell to 44 % at fast, op-amp A is now the largest single source at 32 %, and the bandwidth from VBUFP is 49.7 MHz at fast and 44.0 MHz at typ. In the scratch runs the trip point is 3.5 uV (Vrefn pair) and 1.5 uV (Vrefp pair) at fast, 2.5 and 0.5 uV at typ, with at most 1 uV between the rising and falling ramps. The residue of a 2 mV step is 2.6 uV at typ and 4.3 uV at slow, against 3.8 and 5.7 uV before, and the small decisions after a large one are all right at fast and as before at typ.
     - Kept. cal at fast: READY at 2.136 us, Vrefp within 0.021 step and Vrefn within 0.053 step (signoff sim), the same as before. The stretch row is met at every corner and left signoff/pending.
   * - The first run of the calibration logic through the flow ended with one max-fanout marker in its final report: the clock tree's root buffer drove 16 leaf buffers, against the Liberty limit of 8.
     - With CTS_BUF_DISTANCE at 100 um the whole tree of the 110 um core lies within one buffer distance, so the tree builder put no buffer at its branch points. CTS_CLUSTER_SIZE of 8 bounds the leaves only.
     - CTS_BUF_DISTANCE of 50 um gives 21 clock buffers, none driving more than 4, and no fanout marker (30 um gave 31 buffers).
   * - The platform's KLayout deck gave 15 markers of its global density and coverage rules on the routed logic with no fill (attempt 1), and 13 with the flow's own metal fill, USE_FILL (attempt 2).
     - The routed block holds only its cells, wires and power grid. Of the 150 um die, Activ covers 17.6 %, GatPoly 9.5 %, Metal1 17.2 %, Metal2 5.8 %, Metal3 5.4 %, Metal4 0.5 %, Metal5 1.0 %, TopMetal1 15.8 % and TopMetal2 16.2 %, against global minimums of 35 % (Activ and Metal1 to Metal5), 15 % (GatPoly) and 25 % (TopMetal1 and TopMetal2). The flow's fill places no Activ or GatPoly.
     - IHP's filler for SG13G2 on the final GDS (attempts 3 and 4, next row).
   * - Attempt 3, IHP's filler with its batch defaults (metal distances of 1.5, 1.5, 2.0, 2.0 and 2.0 um): 7 markers. Metal1 to Metal5 reached 31.8, 21.4, 19.4, 33.6 and 33.1 % of the die against the 35 % minimum, and the Metal2 and Metal3 coverage stayed below 25 %. Activ (35.9 %), GatPoly (20.6 %), TopMetal1 (32.9 %) and TopMetal2 (28.2 %) met their rules.
     - Few gaps in the routed core hold a 1 um fill square 0.42 um clear of every wire, so Metal2 and Metal3 reach only 12.4 and 11.9 % in the core. The default distances cover only 26 to 32 % of the 20 um margin around it. The kit's density deck gave only the five global markers, because it drops the 800 um windows that do not lie inside the die.
     - Attempt 4: distances of 0.42 um on Metal1 to Metal3, the filler's floor (rule MnFil.b), and 1.0 um on Metal4 and Metal5. All nine layers then lie within their global limits (section 5), and the platform deck, the kit's density deck and its fill and off-grid tables give no marker. With 0.42 um on every layer Metal4 and Metal5 reached 65.1 and 65.8 %, over the 60 % maximum, and with 0.6 um on Metal1 to Metal3 Metal2 fell to 33.7 %.
   * - ngspice refused the model's parameters on its instance line (unknown parameter sink).
     - OpenVAF makes a Verilog-A parameter a model parameter unless it is marked otherwise.
     - Every parameter of refbuf.va carries ``(* type="instance" *)``, so the model bench writes the block runs' values on each instance.
   * - The model's block run read the untrimmed Vrefp output as exactly 0.1000 mV above its input.
     - ``echo`` of ``$&v(out)`` prints six significant digits, which leaves 10 uV steps on a 1.5 V node.
     - The block deck prints each figure with ``print`` at twelve digits (0.1028 mV at typ).
   * - Model, first cut (a one-pole loop straight onto the gate, the gate driver and capacitors fitted to the gate's response above 100 MHz, a replica without a node of its own): agree_mv 0.131 mV at typ. The model gave about half of the transistors' loaded-against-idle shift at the sampling instants (Vrefn -0.14 against -0.21 mV at worst).
     - Each kick moves the gate through the follower's Cgs, the gate driver's own gate-source capacitor puts part of that move on the error-amplifier output, and the loop holds it there for tens of ns. The first cut had no amplifier output node and no replica couplings.
     - Attempt 2 below. A scratch run with a two-way driver capacitor on a 10 pF loop node, both guessed, gave about 0.06 mV at typ, which showed the mechanism.
   * - Model, attempt 2: a loop node with the driver's kickback share, and a replica node with its capacitor and its couplings from the output and the gate, all fitted to the block's AC response from 30 MHz to 1 GHz. agree_mv 0.140 (typ), 0.118 (slow) and 0.175 mV (fast), a miss at fast.
     - The output at the sampling instant is the tail of the gate's recovery, about 0.5 % of the kick 4.4 ns after it. Scratch runs at each corner moved agree_mv from 0.14 to 0.06 mV (typ) and from 0.17 to 0.05 mV (fast) with the gate driver conductance 10 % lower. The AC fit puts that conductance 3 % (Vrefp) and 10 % (Vrefn) high, because the real driver and amplifier output are not one pole each.
     - Attempt 3: the block run also records the output's response to a 100 uA, 0.3 ns current pulse, and a golden-section search sets the model's gate driver conductance so that the model's response matches it from 1 to 8 ns after the pulse. agree_mv 0.101 (typ), 0.104 (slow) and 0.104 mV (fast), section 6.
   * - The block's gate response to the output below 10 MHz was 10 to 20 times the model's.
     - The output sinks' Cgd carries each output move onto their gate line (NB, BS), which moves both sinks, and the loop answers the replica sink's share, so the two largely cancel at the output.
     - Not modelled. The AC fits start at 30 MHz. Decoupling the gate lines in a scratch transistor run moved the sampled outputs by up to 0.03 mV (Vrefp) and 0.11 mV (Vrefn). The block runs use a stiff supply, so that the 1 A of the AC run does not move VDDA, which under the transient load moved the outputs by under 4 uV.
   * - Trim settling, attempt 2 (attempt 1, a replica on its own driver, is the row on large code moves above): a cap_cmim of 2.8 um by 2.8 um from each thermometer line to the follower gate, 2.0 um and 1.4 um from B3 and B2, in both buffers. The trim bench left 0.43 and 0.54 steps at typ and 0.67 and 0.77 at fast 30 ns after a change (from 1.57, 1.55, 1.71 and 1.68).
     - A unit's line falls by VDDA while its drain rises from OUT to VDDA, so a cap from the line takes back the charge that the cell's Cgd, channel and drain wiring put on the gate. Scratch runs of four units at typ cancelled the turn-on with 2.65 um and the turn-off with 2.9 um. At fast the turn-off still left 0.105 and 0.130 mV and the turn-on 0.008 and 0.016 mV. A switched-off drain discharges through its own cell over about 4 ns, and the replica node takes charge of its own from the unit drains (its integral differs from the gate's by 3 mV ns at turn-on and -6 mV ns at turn-off, fast), so no single cap on the gate cancels both directions. 20 pF more on each sink gate line (scratch run) did not help (0.097 and 0.157 mV at the fast turn-off).
     - Not kept. Phase margin at fast 81.2 and 79.5 degrees, at slow 82.8 and 80.1 degrees, unchanged, and the trim transfer is a DC sweep, so the range and step rows do not move (Vrefn step 0.2596 mV at fast). In the CI run of 5e26221 (top 0.294, 0.184 and 0.393 mV, cal within 0.41 step) cal_seed gave a Vrefn strobe gap of 1.20 steps against 0.25 (row cal_seed_strobe_n, 0.23 step before). The 34 added caps change the mismatch draws of seed 20, which left the untrimmed VREFN 0.02 mV below VRN instead of 0.40 mV, and the gap came at the strobe after the first 64-code move. Whether the caps or the new draw caused it was not separated, so the caps were taken out again.
   * - Trim settling, attempt 3: attempt 2 with 3.3 pF straight on the Vrefp EAOUT (from 10 pF) and the Vrefn EAOUT on its 5 pF alone (the 3.3 pF beside it removed). Unity-gain crossing at typ 14.3 MHz (Vrefp, from 7.0) and 15.7 MHz (Vrefn, from 9.9). The trim bench left 0.19 and 0.34 steps at typ, 0.31 and 0.36 at slow and 0.29 and 0.31 at fast.
     - The residue of attempt 2 is a short impulse into the loop, and its tail 30 ns later falls with a faster crossing. The caps were sized with the slower loop, and they now over-compensate the turn-on of four units, which leaves the worst figure at typ and slow (Vrefn 0.051 and 0.046 mV). The Vrefp turn-off at fast gives 0.046 mV. Only Vrefp at typ reaches a quarter step.
     - Not kept. top at typ gave an error of 0.365 mV (0.49 allowed, 0.27 to 0.30 mV before), supply 14.58 mA, idle shifts -0.167 and -0.245 mV (-0.19 and -0.19 before). The trim-line caps act only while a line switches, so the rise is most likely the smaller EAOUT caps passing more of each kick from the gate, which no run has yet separated. Top at slow and fast was not run on this attempt. Phase margin 75.8, 77.8 and 79.6 degrees (Vrefp at fast, typ and slow) and 74.2, 75.0 and 75.4 degrees (Vrefn). Trim range at slow 14.79 mV (Vrefp) and 16.09 mV (Vrefn), Vrefn step 0.2596 mV at fast, as before. The caps were not re-sized for the faster loop. With the reference error at fast already the row nearest its limit (0.369 mV, 0.544 mV once before), a rise of 0.07 to 0.1 mV at typ is not worth a figure of the project's own, so the error-amplifier caps went back to 10 pF (Vrefp) and 3.3 plus 5 pF (Vrefn).
   * - The Vrefn follower's extra 30 % of current was cut (5.2 to 4.0 mA) ahead of the k-locked bias, to pay for the lock. top at typ then drew 13.24 mA and gave 0.340 mV, and top at fast 0.456 mV against 0.369 mV before (signoff sim).
     - The Vrefn follower settles its kick more slowly than the Vrefp one at the same current, and its residue at fast rose from -0.39 to -0.53 mV.
     - Kept as the named cut, with the Vrefn gate driver raised once the lock had landed (below).
   * - The trim bench with the k-locked bias first gave an untrimmed Vrefn 78 mV off and steps of up to 5.5 mV.
     - The buffers' new sink-current port was a net of its own, so neither sink diode received the lock's current and the sinks ran from their junction leakage.
     - The port is the sink diode's own net (NB in refbuf_p, BS in refbuf_n).
   * - Lock, first cut with NMOS pairs in the current loop: its operating point at slow converged only through the transient fallback.
     - A large current pulls the pair sources low enough to turn both NMOS pairs of the current loop off, which leaves a second state with the current at the rail.
     - PMOS pairs on a PMOS tail, which stay on when SA and SB fall, and a second stage at the load's density. The operating point converges at every corner, and the start-up bench ramps VDDA from zero.
   * - The model bench with the lock gave agree_mv of 1.43 mV at typ.
     - The lock's reference string drew 14 uA through the 100 Ohm of the block runs' ideal VTOP source, 1.4 mV that the model's input does not see. In the analog top op-amp A drives VTOP.
     - The lock takes a VTOP source of its own in the model bench: agree_mv 0.055 mV at typ.
   * - top at fast with the first cut of the lock (both followers at the lock's current, about 3.5 mA at fast, gate drivers of 1.25 and 1.0 mA, pair of 30 and 60 fingers): 0.582 mV against 0.49, and 14.69 mA at typ (signoff sim).
     - Under the lock k is flat, so gm + gmb at the fast corner falls with the current. The Vrefn gate overshoots by about 15 mV at each kick and then undershoots by about 3 mV, and the output is still in that undershoot at the sampling instant (residue -0.61 mV).
     - Attempts on scratch load runs at fast (the buffers with the lock under the MDAC load, and top's first two load parts rerun with the changed circuits, which gave 0.582 mV on the landed circuits): Vrefn follower 25 % higher (residues -0.35 and -0.43 mV on the short run), a 5 pF gate capacitor (-0.56 and -0.69, worse), the driver at 500 um (worse) and 2000 um (-0.30 and -0.36) with 10 pF on EAOUT, 10 pF on EAOUT alone (-0.35 and -0.42), the driver at 1.5 mA with it (-0.20 and -0.22, top parts 0.349 mV) and at 2 mA (-0.14). Kept: 1.5 mA and 10 pF. Vrefp driver currents of 1.0 and 0.75 mA moved the Vrefp residue from -0.28 to -0.05 and +0.47 mV, and the worst difference rose to 0.49 and 0.69 mV, so the Vrefp driver stays at 1.25 mA.
   * - With the Vrefn driver at 1.5 mA the calibration would draw about 15.7 mA at typ (top at typ 14.69 mA plus the comparator).
     - The lock adds its pair and its currents rise at typ, while the preamp takes 1 mA during the searches.
     - The Vrefp copy of the lock current is 15 % smaller (k near 102 mV, range 17.0 mV), the pair shrinks to 18 and 36 fingers on three sink fingers each, and the preamp tail halves to 0.5 mA with its loads doubled (noise_mv 0.0857 mV at fast against 0.0895). top at typ 14.24 mA and 0.223 mV, top at fast 0.385 mV, cal at typ 14.79 mA (signoff sim).
   * - cal_seed after the lock: cal_seed_strobe_n 0.79 step against 0.25, and Vrefp 0.21 mV (2.2 steps of its local step) off its target.
     - The lock's devices changed the mismatch draws of seed 20. Its comparator offset is now 4.3 mV, so both searches of each buffer pass through 64-code moves, and the strobe after such a move sees the trim settling of trim_settle. The swapped searches cancel an offset only as far as the trim is linear, and across plus and minus 4 mV the ln W law is not. A DC run of the preamp on 30 seeds gives an offset sigma of 2.7 mV (3.1 mV with the comparator of the last landing), where the plan assumed 0.5 mV.
     - Open (cal_seed_strobe_n in signoff/pending). The calibration yield work takes the comparator offset and a settle cycle more for thermometer bits.
   * - CI on a clean clone of bf74009, the first with the lock: top took 15.0 to 16.0 minutes a corner and cal_seed 16.7 against the 15 minutes that every bench run must keep, the whole run 29.3 minutes.
     - The trim rows at both temperature ends ran the whole trim deck, about 3 minutes each with its transient through the level shifters, six times more, beside the calibration runs.
     - The trim bench takes the DC transfer alone (17 s for a corner and both its temperature ends), and a bench of its own, trim_settle, runs the bit settling at the three corners, with the settled step taken from code 128 to 192 instead of the span above mid code. cal_seed's settled points run as six decks side by side instead of three. CI on a clean clone of 99de5f3 then took 25.3 minutes, but top still took 16.2 to 16.8 minutes a corner (11 to 12 of them in its calibration run) and cal at slow 15.0, so the whole-circuit decks now use KLU, which took 8.6 minutes against 9.7 on top's calibration run at typ and 108 s against 122 s on one load part, with the same codes and errors equal within 1e-8 mV (scratch runs of the CI decks, one at a time).
   * - The steady bench at typ, top's four 16-cycle load parts against the same 64 cycles back to back at the same codes: 0.224 mV for the parts, 0.370 mV for the long run (python3 -m refdrive.environment steady on a snapshot of the working tree after 84735aa).
     - VTOP wandered by about 0.6 mV over the 640 ns and VRN by a third of it, so VTOP - VRN moved by 0.3 mV. Scratch runs of the first 30 cycles at typ: with the comparator, CMFB and flash caps taken out of the load VTOP held within 3 uV, and with the reference switches on ideal sources it wandered as before. Each cycle those caps draw a random charge from R2 and the R3 level string, whose low-frequency part reaches VTOP, and op-amp A corrects it only near its 0.8 MHz crossing. A part that starts from an operating point never sees the wander build up.
     - R2 and the R3 level string hang on a level buffer (a five-transistor amplifier around an NMOS follower that the strings' 0.41 mA biases), so only its gate touches VTOP, and op-amp A's output source drops from 1.2 to 0.8 mA, which keeps the supply within 0.05 mA of before. With an ideal buffer in its place VTOP held within 3 uV in the same scratch run. The steady bench at typ then gave 0.292 mV for the parts and 0.294 mV for the long run (0.003 mV apart), with VTOP - VRN within 0.10 mV over the 64 cycles. Level buffer at typ, slow and fast: 84.6, 85.2 and 84.0 degrees, 0.9, -2.3 and 4.1 mV of systematic offset, R2 taps within 2.8, 2.8 and 4.1 mV (signoff sim of level_loop and r2_taps). Op-amp A then gave 75.1, 79.5 and 70.9 degrees. The parts' figure rose from 0.224 to 0.292 mV because the wander no longer cancels part of the Vrefn load shift (idle_shift_n) at the worst instant.
   * - The code search of the environment benches took 5 minutes at typ (24 operating points of the whole analog top, about 12 s each).
     - The 45 level shifters and the comparator were in every operating point, though they only relay the code.
     - The search runs on the chain and both buffers with their trim lines at VDDA levels, the circuit of the trim drift bench, in about one minute.
   * - The first psrr deck spent most of 2.5 minutes looking up its figures in a control-block loop over 241 points.
     - ngspice steps such a loop one statement at a time.
     - The index is found with vector comparisons and vecmin, and a corner takes about 30 s. Inside a control-block let, < and > read as redirection, so the deck compares with ge and lt.
   * - model_long with op-amp A, the strings and the tap loads: its stage inputs sat at 1.5 to 2.5 V.
     - ngspice adds trrandom to the source's DC value, which was already the 1 V centre. With the tap loads that pushed tens of uA into the R3 taps.
     - The inputs take their centre from the DC value alone. This by itself moved the bench's figure at fast from 0.140 to 0.247 mV on ideal VTOP and VRN.
   * - The first fit of the op-amp A model gave a loop crossing of 0.74 MHz and 95 degrees against 0.87 MHz and 70 degrees on transistors.
     - The fit could not separate Rz, Cc and a feedback capacitor below the zero, and it had no mirror doublet.
     - Rz is read from a copy of the device at the corner, and the first stage carries a mirror and a cascode pole found by grid search. Model and transistors then agree within 1.5 degrees and 1 % of the crossing and of VTOP's impedance.
   * - One 10,000-cycle model_long run took about 9 minutes.
     - The 66 clocked switches of the tap loads and every rppd instance cost time at each step, and the lock's 20-unit string more.
     - The lock string is one unit of the same length, and the run is two seeded parts of 5,000 cycles side by side. ngspice keeps the first seed option that it reads, so each part's seed goes ahead of the corner's header.
   * - Two CI runs on clean clones of 0972e05 and 7d4499b were stopped after top's calibration decks had run for 18 to 22 minutes at all three corners, against 11 to 12 minutes in the runs of d02e209, and cal at slow took 19.9 minutes.
     - Four copies of top's calibration deck at typ ran side by side on an otherwise idle machine, with the circuits of 7d4499b, of the landing before the level buffer, with op-amp A's output source at its old width and with the level buffer as an ideal copy. None had finished after 14 minutes (they were then stopped), against 8.6 minutes for the same deck in the scratch runs of d02e209. The first 600 ns of the deck took 2.2 minutes with and without the level buffer. The machine of these runs is slower, and the first of the two CI runs also ran model_long at twice its old cost beside top.
     - model_long holds the level buffer as a copy of VTOP behind its follower's output resistance (5.0 against 7.1 minutes at fast), environment drops the run on the clean specification's load that top already gives, environment and steady run at nice 10, and the time-outs of top, cal and cal_seed are 30 minutes. The wall times over 15 minutes stand on the pending list.
   * - A part calibrated at one temperature end and read at the other moved Vrefp - Vrefn by up to 0.81 mV (typ, kit mismatch seeds 1 to 8, the chain and both buffers with the merged core, scratch runs of the nearest-half-step search), while trim_drift gave 0.121 mV on forced offsets.
     - A forced offset has no temperature coefficient, so trim_drift saw only the trim weight. Kit sensitivity runs at typ (one parameter of one device moved at a time) put the drift in length draws: 3 nm on the replica moves the trimmed output by 0.91 mV at -40 C and 0.60 mV at 85 C, through the threshold's length dependence, and 0.25 mV the other way on the follower base. Threshold and mobility draws stay put under the lock. In the error amplifiers a length draw on the Vrefp load mirror (0.06 mV per sigma) or the Vrefn pair (0.06 mV) moves over a pair gm that falls with heat on the fixed IBIAS copy.
     - The schematic and the merged extraction give all fingers of a set one draw, while Magic's netlist of the drawn core gives every finger its own. The new row trim_drift_mismatch reads that netlist on 16 samples: 0.518 mV on sample 12 before the repair (the bench run by hand on a copy with the earlier circuits, seeds 1 to 16). Attempts follow.
   * - trim_drift_mismatch, attempt 1: the Vrefn error amplifier biased from the k-locked sink line (a 3.5 um by 2 um device on the sink gate line feeds its bias diode), its currents 1.5 times the typical value at -40 C and 0.7 times at 85 C.
     - The lock holds I/gm of an NMOS follower flat, and the PMOS pair's I/gm follows it within a few percent: the pair's length draw moves by 0.009 mV per sigma over the range instead of 0.064, and the nominal Vrefn offset stays within 0.003 mV.
     - Kept. Vrefn loop phase margin 82.9 to 83.7 degrees over the corners, Vrefn trim settling unchanged (1.86 and 2.54 steps at typ and fast against 1.88 and 2.50), offset sigma 1.21 mV.
   * - trim_drift_mismatch, attempt 2: the Vrefp error amplifier on the lock's current as well.
     - The Vrefp buffer's nominal offset then moves by 0.15 mV from -40 C to 85 C. The load mirror's diode node follows its Vsg, which falls with the current, away from the amplifier output, and the difference reaches the input over the amplifier's gain of about 1,300.
     - Not kept. A self-biased PMOS cascode on the load (rppd of 12 um) cut that to 0.07 mV at typ and 0.10 mV at fast, but its drop squeezes the NMOS cascodes to 0.16 V at slow and -40 C, where the lock current is largest.
   * - trim_drift_mismatch, attempt 3: the Vrefp load mirror at 92 um by 4 um (from 46 um by 2 um) on the fixed current, with attempt 1.
     - 16 samples at typ, linear estimate from code 128: rms 0.107 mV and worst 0.24 mV on the difference, against 0.145 and 0.34 mV with attempt 1 alone. The mirror pole falls and the Vrefp loop's phase margin drops from 81.6 to 74.5 degrees at fast, with trim settling of 1.83 and 2.42 steps at typ and fast against 1.53 and 1.97.
     - Not kept, because the slower Vrefp settling bears on every calibration strobe (design review, DR3) while attempt 1 alone meets the row: 0.357 mV worst on 16 samples at typ, Vrefp 0.118 mV rms and Vrefn 0.068 mV rms from cold to hot (signoff sim). The Vrefp mirror's length draw is the largest term left.
   * - The finish bench (the edge that ends the Vrefn search and powers the comparator down, then the MDAC load from the first phase 2 after READY, four cycles later): 0.687 mV at typ (signoff sim of 2822961), 0.491 mV at slow and 1.189 mV at fast (the bench by hand on a copy of 2822961), worst 34.6 ns after READY at typ and fast. Cut from 40 to 20 load cycles for CI time, the bench gives 0.694, 0.499 and 1.209 mV on that comparator (by hand on a copy). No bench had crossed that edge: cal stops where READY rises, and top's load parts start from an operating point with the comparator off.
     - Two effects, told apart by an instrumented copy of the bench at typ. Power-down opened the preamp's bias switch, so the bias block's comparator sink lost its load; its drain fell from 2.2 V to VSS and pulled IBIAS, the gate line of every block's bias, 28 mV down, and VTOP - VRN moved by 0.8 mV for over 100 ns. The Vrefn mux opened while the park devices, on PD itself, already pulled its nodes low, and the target switch left its channel charge on VRN, a 2.1 kOhm tap that carries the Vrefn buffer's input pair: VRN dipped 24 mV and Vrefp - Vrefn rose 1.15 mV 10 ns after the edge.
     - Attempts follow, each on a copy run by hand at typ with the one before it.
   * - Finish, attempt 1: in power-down the comparator's 10 uA moves to a PMOS diode of its own, a copy of the preamp's bias diode, so that the sink's drain stays near 2.2 V.
     - IBIAS moves by 0.1 mV and VTOP - VRN by 0.07 mV at the sampling instants. VRN still dips 24 mV, and Vrefp - Vrefn is 1.30 mV high 10 ns after the edge and 0.41 mV at READY: 0.543 mV at the first sampling instant.
     - Kept.
   * - Finish, attempt 2: the park devices on NOR(PDB, ENP, ENN), so that they pull the mux nodes low only once both pairs of switches are off.
     - VRN dips 15 mV and is back within 0.75 mV only 8 ns later; Vrefp - Vrefn is 0.80 mV high 10 ns after the edge and 0.25 mV at READY: 0.416 mV at the first sampling instant.
     - Kept.
   * - Finish, attempt 3: a dummy NMOS of half the target switch's width on VRN, drain and source tied, gated by the switch's complement.
     - It takes back the channel charge as the switch lets go of it. VRN returns within 0.7 ns, and Vrefp - Vrefn stays within 0.04 mV of its value before the edge from 5 ns after it on, and within 0.014 mV 1 ns before READY, at every corner. Row finish_error: 0.251, 0.091 and 0.307 mV at typ, slow and fast with 40 load cycles, and 0.222, 0.090 and 0.284 mV with 20 (signoff sim, and the CI run of 75bf167), the load's own error: the first instant after READY gives 0.118, 0.064 and 0.118 mV.
     - Kept. READY stays four cycles after the edge: with the Vrefn code one thermometer unit low before the edge, the first sampling instant gave 0.013 mV (typ) and 0.023 mV (fast) more (the bench by hand), and the settling of larger code moves stays with trim_settle. The comparator draws 10 uA more while powered down.
   * - CI on a clean clone of 63ede68, the first with the finish bench: 37.7 minutes against 35.0 for 2db9c35, with finish at 8.7 to 9.3 minutes a corner, 8.5 of them in its transient.
     - The bench ran 40 load cycles after READY under the load of the other benches, while the disturbance of the edge and its repair lie within the first 150 ns after READY, and top holds the later cycles.
     - 20 load cycles, and the edge after one strobe cycle from the operating point: 3.3 to 3.8 minutes a corner alone. CI then took 37.1 minutes on fff8824 (finish 5.5 to 5.8 minutes a corner, top 16.5 to 17.4) and 32.3 minutes on 75bf167 an hour later on the same machine (finish 4.8 to 5.1, top 13.1 to 13.5). The machine's load moves the whole run by more than the bench costs, about 11 minutes of one core over the three corners.

2 Layout of the buffer core
---------------------------

The buffer core (refbuf_core) is drawn by a gdstk script as eight rows of NMOS islands below one row of PMOS drain switches, 186.3 um by 106.4 um in all. Each island holds two fingers of 1.5 um at L 0.9 um (one finger for B0 and the 0.75 um half cell) on a diffusion of its own, 0.24 um from the next, so that every finger sees the same diffusion edges. Below each row run its Metal2 tracks: OUT next to the devices, then DBASE, REP, DREP and the drain nets of the row's own trim cells. The gates are contacted above the diffusion to a Metal1 strap with a Metal2 strap over it, and a substrate tap strip follows. Vertical Metal3 straps join the rows. Six OUT straps of 2 um end in a 4 um Metal3 bar along the bottom edge, three REP straps in a 2 um Metal4 bar, four VG straps of 1 um cross every row, and each drain net has one strap (DBASE three) up to its switch. The switches share one n-well with an n-tap strip under the VDDA bus, a substrate ring surrounds the NMOS rows, and ThickGateOx covers the whole cell. The plot below is drawn from the GDS by scripts/plot_layout.py.

.. image:: refbuf_core_layout.png
   :width: 100%

2.1 Matching pattern
~~~~~~~~~~~~~~~~~~~~

Row 7 - p is row p turned by 180 degrees, so the base, the replica and every thermometer unit have their centroid at the centre of the array. Within a row the replica cells are spread evenly, the unit cells of the row's units alternate (U0, U4, U8, U12, U0 and so on), and the base fills the rest. The binary cells sit next to the centre of the middle pair. The content of each row pair is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Rows
     - Base cells
     - Replica cells
     - Thermometer units, 4 cells each per row
     - Binary and half cells
   * - 0 and 7
     - 34 each
     - 5 each
     - 0, 4, 8, 12
     - none
   * - 1 and 6
     - 34 each
     - 5 each
     - 1, 5, 9, 13
     - none
   * - 2 and 5
     - 34 each
     - 5 each
     - 2, 6, 10, 14
     - none
   * - 3 and 4
     - 34 each
     - 6 each
     - 3, 7, 11
     - B3 (two cells), B2 and B1 in row 3, B3 (two cells), B2, B0 and H in row 4

Each row ends in a two-finger dummy island on both sides, whose gate, drain and source are tied to VSS (32 fingers, XMdum0 to XMdum15 in the schematic).

2.2 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/refbuf_core.toml`` in CI on a clean clone of 57bb395, which ended in SIGNOFF PASS, and from the extraction and replica tracking runs of the drawing's first cut, which the later schematic changes left as they were. The wiring capacitances are the sums of the extracted capacitors on each net (capacitance only, no wire resistance).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - KLayout DRC of the kit (density and antenna rules not run)
     - 0 errors
   * - Magic extraction and netgen LVS
     - match
   * - Area
     - 19,822 um2
   * - Devices in the extracted netlist
     - 1031 (916 NMOS with 32 dummy fingers, 115 PMOS)
   * - Wiring capacitance on VG, OUT and REP
     - 796 fF (461 fF to VSS), 715 fF, 613 fF
   * - V(OUT) - V(REP) at code 128, 4 mA and 0.5 mA, extracted core
     - 0.023 mV (typ), 0.018 mV (slow), 0.028 mV (fast)

A replica short by one two-finger cell moves V(OUT) - V(REP) by about 2.6 mV (ln(84/82) times the 0.11 V of I/(gm + gmb) behind the 0.17 mV trim step), so the 1 mV bound of the row catches it. The planted layout fault takes one replica cell out of each middle row. LVS reports a replica of 120 um against 126 um, and the row, run at typ on a copy with the fault, reads 5.16 mV.

Magic extracts one device for every finger, because each gate stripe between two contacted diffusions is a gate region of its own, and no drawing of separate fingers changes that. Two such cores would add about 2060 PSP devices to a top bench that already carries about 1400. ``make extracted`` therefore runs ``signoff extract`` and then scripts/merge_fingers.py, which gives each set of parallel fingers (same nets, model, W and L) one instance with m and the mean of their junction areas, and keeps every capacitor: 45 instances. Without mismatch an instance with m simulates exactly as its fingers side by side (a check of 16 fingers against m = 16 gave the same current to ten digits). Under the kit's mismatch it draws one length and width for all its fingers, where Magic's netlist draws one for each, so the drift_mismatch bench reads Magic's netlist itself (section 3). refdrive.toml names the merged netlist as the core's extraction, which signoff matches against the schematic by LVS in every run. top took 16.5 to 16.7 minutes a corner with it (CI run of 57bb395).

3 Trim drift over temperature
-----------------------------

A part calibrates at start-up and then holds its codes over the whole temperature range. Two rows judge what that leaves. trim_drift_mismatch runs the chain, the k-locked bias and both buffers on 16 kit mismatch samples at typ, with the drawn core as Magic's netlist of one device per finger, sweeps both codes over 64 half steps either side of mid code at -40 C and at 85 C, calibrates at one end to the half step nearest each target, and reads Vrefp - Vrefn at the other. trim_drift puts forced offsets without mismatch at the buffer inputs (2.1 sigma on each buffer, of opposite sign, from the offset sigmas of 1.10 and 1.21 mV of signoff sim), so it sees the trim weight alone.

The width trim is worth k = I/(gm + gmb) of the output follower per unit of ln W. At a fixed current k grew 1.40 times from -40 C to 85 C, and trim_drift gave 2.28 to 2.31 mV before the k-locked bias of section 7 held k flat. With the lock it gives 0.039, 0.053 and 0.085 mV at typ, slow and fast (signoff sim of the commit that adds trim_drift_mismatch).

With k flat, what moves is the offset of each buffer itself. Threshold and mobility draws of the kit give offsets that stay put, but its length and width draws do not: they are not scaled by area, and the threshold's dependence on length changes with temperature. One 3 nm length draw on the replica moves the trimmed output by 0.31 mV from -40 C to 85 C, and one on the follower base by 0.25 mV (kit sensitivity runs at typ). In the drawn core every finger draws its own length, so the replica's 84 fingers and the base's 544 take that term down by their square roots. The merged netlist of the other benches, like the schematic, gives a whole set one draw, and on it the design before the repair drifted by 0.32 mV rms on Vrefp and 0.30 mV rms on Vrefn (16 samples at code 128, scratch runs), so the row reads Magic's netlist.

In the error amplifiers a current or length draw reaches the input over the pair's gm, which falls with heat on a fixed current. The Vrefn amplifier takes its bias from the k-locked sink line, whose current falls with temperature and holds the pair's I/gm nearly flat. The Vrefp amplifier stays on IBIAS (section 1, attempts 2 and 3), and its load mirror's length draw is the largest term left: from cold to hot Vrefp moves by 0.118 mV rms and Vrefn by 0.068 mV rms over the 16 samples, and the worst move of the difference is 0.357 mV (signoff sim of drift_mismatch at typ, against 0.518 mV before the repair, the bench run by hand on a copy with the earlier circuits).

4 Crossings
-----------

Each block's shortest bench was run once outside CI (``make crossings`` on commit 57bb395, and the offset bench at the two passive crossings again on f05bd67) at four crossings of the ranges that the three corners leave out: slow MOS at -40 C with the high supply (ss, 3.465 V), fast MOS at 85 C with the low supply (ff, 3.135 V), and fast and slow MOS at 3.3 V and 27 C with the resistors and capacitors at the opposite extreme (ff with wcs, ss with bcs). The table below gives the figures, from the logs of those runs in build/crossings. The core's own bench (core_match) ran at the three corners only; the drawn core sits inside the trim and loop benches here.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, -40 C, 3.465 V
     - ff, 85 C, 3.135 V
     - ff, wcs passives
     - ss, bcs passives
   * - Op-amp A phase margin (deg)
     - 75.0
     - 65.2
     - 74.2
     - 65.5
   * - R2 tap error (mV)
     - 2.59
     - 2.26
     - 2.68
     - 2.16
   * - Vrefp and Vrefn loop phase margins (deg)
     - 82.9, 80.2
     - 81.3, 79.6
     - 82.5, 80.3
     - 81.7, 79.5
   * - Trim range, Vrefp and Vrefn (mV)
     - 14.81, 16.12
     - 19.76, 21.46
     - 17.11, 18.66
     - 17.90, 19.42
   * - Largest trim step, Vrefp and Vrefn (mV)
     - 0.180, 0.196
     - 0.240, 0.265
     - 0.208, 0.226
     - 0.218, 0.236
   * - Trim settling 30 ns after four units switch, Vrefp and Vrefn (steps)
     - 1.64, 1.58
     - 1.53, 1.54
     - 1.60, 1.70
     - 1.55, 1.38
   * - Comparator input noise (mV, estimate from .noise)
     - 0.079
     - 0.103
     - 0.088
     - 0.096
   * - Untrimmed offset sigma, Vrefp and Vrefn (mV, 30 samples)
     - 1.28, 1.46
     - 1.23, 1.54
     - 1.23, 1.50
     - 1.23, 1.48
   * - Chain sigma of VTOP - VRN (mV, 30 samples)
     - 0.136
     - 0.146
     - 0.142
     - 0.142

Every block works at every crossing. The misses are those of the corners themselves, somewhat larger: the Vrefp trim range with the slow MOS (trim_range_p), the Vrefn step with the fast MOS at the low supply (0.265 mV, trim_step_n), and the trim settling (trim_settle). They stay listed under those rows in signoff/pending. The comparator noise stretch row, missed at fast with the low supply (0.103 mV), is met there since the switch and gate-cap change of section 1 (0.0908 mV, signoff sim). The first run of the offset bench at the two passive crossings stopped, because the command benches looked up their supplies in the locked corner list, which holds only the three corners; they now take them from signoff's environment.

5 Calibration logic flow
------------------------

The calibration logic (refdrive_cal) is placed and routed on sg13g2_stdcell by the stock OpenROAD flow of the PDK's platform, run by ``make logic_flow`` (scripts/logic_flow.py, with flow/config.mk and flow/refdrive_cal.sdc) in build/logic_flow. The die is 150 um square with a 110 um core 20 um inside it, because the platform's power ring needs a core of 100 um or more. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin of 0.1 ns. The routing tracks follow the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5), and the fill cells exclude the decap cells, whose Metal1 breaks rule M1.b once placed.

The SDC gives the 100 MHz clock with 0.1 ns of uncertainty, 2 ns of input and output delay on every port, a sg13g2_buf_1 driving each input, 10 fF on each output, and the 5 % derate (early 0.95, late 1.05) on every path. The reset release reaches the flip-flops through the two-stage synchroniser, so its recovery and removal checks are timed like any other path.

After the flow, IHP's filler for SG13G2 (filler.py of the kit, with its Activ and GatPoly, metal and top-metal macros) fills the final GDS into 6_filled.gds. The filler fills the inside of the seal ring, so a 1 um EdgeSeal ring is placed just outside the die for the run and removed afterwards. The metal distances are set in a dialog that batch mode skips, so the filler runs on a copy of the kit's macros in build/logic_flow/fill whose metal macro carries 0.42 um on Metal1 to Metal3 and 1.0 um on Metal4 and Metal5 (section 1). The script fails when the filler places nothing on one of the nine layers.

The script then opens 6_final.odb with the flow's own extraction (6_final.spef) in one OpenROAD session per corner, each with that corner's Liberty alone, and sets the derate again. The worse slack of the two corners is the figure of each row. The violations figure is the sum of the detailed router's DRC markers (5_route_drc.rpt), the nets that fail the antenna check on the final database, the max slew, fanout, capacitance, setup and hold violation counts of the final report (6_finish.rpt), every marker of the platform's KLayout deck on the filled GDS, density and coverage rules included, and the markers of two runs of the kit's run_drc.py on it: the density deck (``--density_only``) and the tables of the fill rules and the 5 nm grid (activfiller, gatpolyfiller, metalnfiller, topmetal1filler, topmetal2filler and offgrid). run_drc.py exits 1 on markers and on failures alike, so its exit code must agree with its result database, and the fill run must report every filler rule group. The script fails when any of these reports is missing or cannot be read.

The slack figures come from the extraction of the routed database, which holds no fill. The spacing rules between fill shapes (MnFil.b and the like) sit in the kit's extra-rule deck, which the bench leaves out for its minute of run time. The kit's whole deck (``run_drc.py --mp=1``, main, extra and density rules) gave 0 errors over its 292 rules on 6_filled.gds of commit 1039089, in 93 s.

The results are given in the table below, from ``signoff sim signoff/refdrive.toml logic_flow --corner typ`` on the files of commit 1039089. The slack and cell figures are the same as in the runs before the fill step, on 55d2e9e and in ``signoff run signoff/refdrive.toml --only faults -j 2`` on 95745f8.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Worst setup slack, slow and fast corner
     - 5.346 ns and 6.824 ns
   * - Worst hold slack, slow and fast corner
     - 0.370 ns and 0.096 ns
   * - Router DRC markers, antenna nets, final-report violations
     - 0, 0, 0
   * - Markers of the platform deck (other rules, density and coverage), of the kit's density deck, and of its fill and grid tables
     - 0, 0, 0, 0
   * - Standard cells without fill
     - 480 (62 flip-flops, 21 clock buffers, 98 repair buffers, 36 inverters, 263 other gates)
   * - Die, core and cell area
     - 22,500 um2, 11,583 um2, 7,209 um2 (62 % of the core)
   * - Wall time on two cores
     - 1.4 minutes for the flow, 1.8 minutes for the whole bench with the fill and its three checks (about 25 s) and the timing sessions

The kit's density deck gives the densities below on the filled die. The limits are those of the SG13G2 layout rules, sections 5.6 to 5.25.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Layer
     - Density after fill (%)
     - Global limits (%)
   * - Activ
     - 35.90
     - 35 to 55
   * - GatPoly
     - 20.62
     - 15 or more
   * - Metal1
     - 43.93
     - 35 to 60
   * - Metal2
     - 39.14
     - 35 to 60
   * - Metal3
     - 41.90
     - 35 to 60
   * - Metal4
     - 48.37
     - 35 to 60
   * - Metal5
     - 48.36
     - 35 to 60
   * - TopMetal1
     - 32.90
     - 25 to 70
   * - TopMetal2
     - 28.22
     - 25 to 70

Activ has the smallest margin. The filler keeps its Activ fill 1.1 um from GatPoly and Cont and 1 um from every NWell edge, which leaves almost no room in the rows of cells (0.3 % of the core), and its Activ pattern has no setting. TopMetal2 (3.2 points) and Metal2 (4.1 points) follow, and Metal2 falls below 35 % between a distance of 0.5 um (37.9 %) and 0.6 um (33.7 %). The platform deck clips its 800 um coverage windows to the die, so on this block they hold the global densities to 25 and 75 %.

6 Buffer model
--------------

The Verilog-A model (model/refbuf.va, compiled by ``make model`` with OpenVAF into build/model/refbuf.osdi) holds one buffer per instance and uses continuous-time functions only. The output follower follows the EKV interpolation I = Is F^2 with F = ln(1 + exp(u)), where u = (Vg/n - Vs + w ln W)/(2 Vt) and n = (gm + gmb)/gm. Its sink is a constant current, so the sink current and gm + gmb fix the inversion level, and the trim enters as the weight w times the log of the width against code 128. The replica runs the same law at one eighth of the current on a node of its own, with its capacitor and its couplings from the output and the gate. The error amplifier is a transconductor into a loop node, scaled so that the loop gain has its measured DC gain and crosses unity at its measured frequency, and it holds the replica at the input plus the measured offset. A share of each gate move lands on the loop node, as the gate driver's gate-source capacitor puts it there. The gate driver is a conductance from the loop node to the gate, and the gate carries its own capacitor and the follower's Cgs to the output, which carries the decoupling capacitor.

The model bench (``python3 -m refdrive.model``, the model bench of signoff/refdrive.toml) takes every parameter from block runs of each buffer at its own corner, on the extracted core, with the trim lines held at VDDA levels. Operating points give the sink current, gm + gmb (a 50 uA load step), the gate-to-replica slope, the offset at code 128 and the trim weight across one thermometer unit either side of mid code. A two-injection AC run at the replica feedback gives the loop's gain and crossing, and the AC response of the output, gate, amplifier output and replica to 1 A drawn from the output gives the capacitors, the driver conductance and the kickback share by least squares from 30 MHz to 1 GHz. A small current pulse then sets the driver conductance (section 1). The bench then runs both buffers as transistors and as model instances on 16 cycles of the same seeded MDAC codes at forced trim codes (120.5 on Vrefp, 136 on Vrefn), each under the transistor MDAC load of the top bench. The table below gives the figures of ``signoff sim signoff/refdrive.toml model`` at each corner, with the wall and CPU time of the whole bench.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typ
     - slow
     - fast
   * - agree_mv, worst difference of the settled error at the 16 sampling instants (0.15 mV allowed)
     - 0.101
     - 0.104
     - 0.104
   * - Error at the forced codes, transistors (mV)
     - 2.436
     - 2.196
     - 2.570
   * - Vrefp sink current (mA), gm + gmb (mS), trim weight (mV)
     - 4.027, 38.31, 105.1
     - 4.001, 45.03, 88.9
     - 4.053, 34.12, 118.8
   * - Vrefn sink current (mA), gm + gmb (mS), trim weight (mV)
     - 5.200, 45.51, 114.3
     - 5.159, 53.36, 96.7
     - 5.235, 40.61, 128.9
   * - Loop gain (dB) and crossing (MHz), Vrefp and Vrefn
     - 60.5, 7.02 and 77.9, 9.97
     - 60.6, 6.80 and 76.9, 10.43
     - 60.3, 7.31 and 78.4, 9.87
   * - Output capacitor (pF), Vrefp and Vrefn
     - 20.6, 18.2
     - 22.7, 20.2
     - 18.6, 16.2
   * - Wall and CPU time of the bench (s)
     - 59, 113
     - 55, 98
     - 59, 101

Benches share no results, so model_long repeats the block runs of its corner. It (``python3 -m refdrive.model_long``) runs the model alone for 10,000 cycles under a behavioural MDAC load of nine stages (benches/mdac_model_load.sp), whose switches are conductances scaled by the clocks and whose codes and stage inputs come from seeded ngspice random sources held for one cycle. Each buffer sits at the half step nearest its target by the model's own trim law, where a calibration lands. The table below gives its figures from ``signoff sim`` at each corner. The row is a stretch row and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typ
     - slow
     - fast
   * - error_mv, worst of 10,000 sampling instants (0.49 mV, stretch)
     - 0.099
     - 0.132
     - 0.247
   * - Mean error (mV)
     - 0.013
     - -0.097
     - 0.056
   * - Codes, Vrefp and Vrefn
     - 127.5, 127.5
     - 128, 127.5
     - 126.5, 127.5
   * - Wall and CPU time of the bench (s)
     - 118, 121
     - 114, 118
     - 117, 122

The planted fault sink_mirror (tests/faults/sink_mirror.patch) draws the Vrefp sink diode 40 um wide instead of 20 um, which halves the ratio of the sink mirror that copies the k-locked current. The block run then reads a sink current of 1.89 mA, and the own row follower_current_p (3.58 to 3.95 mA at typ, 5 % either side of the 3.76 mA of signoff sim of a403f49, on the model bench's sink_p_ma) fails, while the model agrees with the transistors within 0.031 mV (signoff sim of the model bench at typ on a patched copy of bf74009). With the first cut of the mirror (48 um instead of 96 um of the PMOS mirror that the lock replaced) the block run read 2.08 mA and the model still agreed with the transistors (agree_mv 0.079 mV), as it takes its parameters from the faulty circuit.

7 k-locked sink bias
--------------------

The width trim is worth k = I/(gm + gmb) of the output follower per unit of ln W, and at a fixed current k rose 1.4 times from -40 C to 85 C and from ss to ff. That one dependence caused the Vrefp range miss at slow, the Vrefn step miss at fast and the drift after calibration. The k-locked bias (circuits/k_lock.sp) holds k flat by the follower current instead, on the landed core.

Two copies of the follower finger (1.5 um by 0.9 um), 18 and 36 of them on one gate, each run on three fingers of the buffers' sink unit, so their densities are sqrt(2) and 1/sqrt(2) of the Vrefn follower's density at code 128 on its 80 sink fingers. Their source difference is then k ln 2 at the mid-code density. A five-transistor OTA drives the pair's gate so that the wider device's source sits at VTOP, the follower's source level. A two-stage amplifier with two PMOS pairs on one load compares SA - SB with VTOP - VT2, a tap of an unloaded 20-unit rppd string on VTOP, and sets the pair's sink gate. One more sink finger feeds a PMOS diode whose copies drive the sink diodes of both buffers, the Vrefp copy 15 % smaller. Both loops leave the block between their amplifier and the gates that it drives, so that k_lock_loop can open them.

The tap ratio comes from the kit DC sweep of make lock_sweep (scripts/lock_sweep.py): the follower copies at the trim's widths on a gate that a replica at one eighth holds at the source level, and the pair on a gate of its own, swept in follower current. At 4 mA the follower's k is 86.1, 104.3 and 120.6 mV at typ and -40, 27 and 85 C, and 84.1 to 123.4 mV over the three processes, and the pair's difference over ln 2 matches it within 0.1 mV everywhere. With the pair held at 75 mV (VTOP/20) the sweep gives the figures below for the follower with its source at 1.5 V, and 105.2 to 106.1 mV of k with it at 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Process
     - Temperature
     - Locked current (mA)
     - k at mid code (mV)
     - Smaller span (mV)
     - Code-0 step (mV)
   * - tt
     - -40, 27, 85 C
     - 6.56, 4.34, 3.14
     - 108.3
     - 18.00 to 18.06
     - 0.2182 to 0.2195
   * - ss
     - -40, 27, 85 C
     - 6.22, 4.13, 2.99
     - 108.3
     - 18.00 to 18.06
     - 0.2183 to 0.2197
   * - ff
     - -40, 27, 85 C
     - 6.92, 4.58, 3.31
     - 108.2 to 108.3
     - 18.00 to 18.05
     - 0.2182 to 0.2194

The ratio of span to code-0 step is 82 at every point, against the 64 that the two trim rows ask, so k may sit anywhere from about 96 to 123 mV. The Vrefp copy is 15 % smaller to pay for the Vrefn gate driver (section 1), which puts that follower near 102 mV. In the trim bench with the extracted core the Vrefp range is at least 16.94 mV and its step at most 0.207 mV, the Vrefn range at least 17.43 mV and its step at most 0.213 mV, at every corner and at both temperature ends of each (signoff sim of 79a651a).

The table below gives the lock's own figures from signoff sim of 79a651a. start_us is the time from VDDA at 90 % of a 1 us ramp from zero until the Vrefp output current stays within 1 %. The current overshoots to about 2.7 times its final value during the start, because the gate loop slews its 2 pF while the current loop already drives up.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typ
     - slow
     - fast
   * - SA - SB against the tap, lock_error (mV)
     - 0.003
     - 0.002
     - 0.004
   * - Start-up, lock_start (us)
     - 4.23
     - 4.35
     - 4.07
   * - Output currents ISP and ISN (uA)
     - 46.9, 55.1
     - 66.8, 78.5
     - 35.9, 42.2
   * - Current loop: gain, crossing, phase margin
     - 88.6 dB, 0.35 MHz, 82.5 deg
     - 90.3 dB, 0.36 MHz, 83.8 deg
     - 86.4 dB, 0.35 MHz, 81.1 deg
   * - Gate loop: gain, crossing, phase margin
     - 45.3 dB, 3.55 MHz, 87.1 deg
     - 44.2 dB, 3.49 MHz, 87.6 deg
     - 45.6 dB, 3.65 MHz, 86.6 deg
   * - Static VDDA current at -40 and 85 C, supply bench (mA)
     - 19.07, 11.62
     - 18.24, 11.22
     - 19.97, 12.06

The pair's offset and the amplifier's offset over the 75 mV give a gain error of the trim that does not drift: 24 um2 and 49 um2 of pair give a sigma of about 1.7 mV on the difference (2.3 %), which the 6 % range margin of Vrefp covers at two and a half sigma. The planted fault lock_pair_equal draws the wide device with 18 fingers. Both then run at one density, their difference stays near zero, the current loop drives to the rail (762 uA into the Vrefp sink diode at typ), and lock_error reads -75 mV.

The follower current now follows temperature, so the supply is largest cold. The specification bounds it at typ alone, where top draws 14.24 mA and the calibration 14.79 mA. Before the lock, with the Vrefn follower cut from 5.2 to 4.0 mA, top at typ drew 13.24 mA (signoff sim).
