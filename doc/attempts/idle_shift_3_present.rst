Loaded-against-idle shift, attempt 3: the present buffers
=========================================================

Rows idle_shift_p and idle_shift_n. The follower is 1.5 um fingers at L 0.9 um with no gate capacitor, the gate drivers run at 1.25 mA (Vrefp) and 1.5 mA (Vrefn), and the k-locked bias sets the follower currents. top gives shifts of -0.18 and -0.16 mV at typ and -0.21 and -0.23 mV at fast, worst of its four 16-cycle parts (CI run of d02e209), against 0.02 mV. Gate driver currents of 1 to 2.5 mA moved the per-output shift but never below 0.1 mV.

The output follower sits outside the loop by design, so the mean current that the random codes draw moves each output by itself over 1/(gm + gmb), whatever the gate does. Only several times the follower's gm, or the load's mean current taken inside the loop, would meet 0.02 mV per output. The parts also differ by up to 0.3 mV in the Vrefp shift, because Vrefp follows VTOP, which the switched tap loads move within each part, so the shift of the difference spans -0.10 to +0.23 mV over the parts and corners. The reference error rows, which the ADC needs, hold at every corner.
