Loaded-against-idle shift, attempt 1: capacitors on the follower gate
=====================================================================

Rows idle_shift_p and idle_shift_n. With the follower at L 1.2 um, a cap_cmim of 5, 10, 20, 40 and 80 pF on the shared gate left 2.4, 2.4, 1.8, 1.1 and 0.67 mV of loaded-against-idle error at the sampling instant in a short bench of both buffers under the MDAC load at typ (Design notes, section 1). A capacitive gate lets the driver's restoring current move the gate's mean by a fraction of each kick, so the error grew rather than fell below 0.1 mV. Not kept.
