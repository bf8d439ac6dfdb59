Vrefp carry error, attempt 3: the full ratio and a lock tap at VTOP/19
======================================================================

Row trim_carry_p. With the Vrefp copy at the full ratio and the lock's string shortened to 19 units (tap at VTOP/19, 79 mV), k of the Vrefp follower sits near 116 mV. trim_carry gives 0.97 steps at typ, on mismatch draws that the removed unit also changes, and the trim rows still hold (Vrefp step 0.235 mV at fast and -40 C). But the supply bench draws 16.2 mA at typ against the 15 mA of the supply row (signoff sim of a scratch copy of a403f49).

The row asks for a k near 115 mV or more for Vrefp, about 25 % more follower current than the lock gives now. With the landed core, which stays as drawn, that current does not fit the supply row, so the row is out of reach.
