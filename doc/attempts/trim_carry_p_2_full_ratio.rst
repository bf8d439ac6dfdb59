Vrefp carry error, attempt 2: the Vrefp copy at the full lock ratio
===================================================================

Row trim_carry_p. The Vrefp copy of the lock current at the full ratio (k near 110 mV) gives 1.05 steps on the same 30 samples at typ (signoff sim of a scratch copy of a403f49 with XMPP at 40 um), against 1 step, for 0.75 mA more supply at typ.
