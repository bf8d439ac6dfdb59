Vrefp carry error, attempt 1: the k-locked bias with the Vrefp copy 15 % low
============================================================================

Row trim_carry_p. The Vrefp follower takes 85 % of the lock's current, which puts its k near 102 mV. trim_carry on 30 mismatch samples at typ gives a mean plus three sigma of the largest carry error of 1.12 steps (Vrefn 0.91), signoff sim of a403f49, against 1 step.

A carry's error in mV comes from the threshold mismatch of the 16-finger unit cells and does not depend on the current, while the step grows with k, so the error in steps falls as 1/k.
