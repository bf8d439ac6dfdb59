Loaded-against-idle shift, attempt 2: the replica on a gate driver of its own
=============================================================================

Rows idle_shift_p and idle_shift_n. The replica took its gate from a driver of its own and the follower gate carried 20 pF, so that the kick never reached the loop through the replica. The first load part of top at typ left residues of 0.85 mV (Vrefp) and -6.5 mV (Vrefn) at the sampling instants, and the replica's small driver raised the untrimmed Vrefp offset sigma to 3.21 mV (Design notes, section 1). Not kept.
