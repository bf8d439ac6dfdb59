* ============================================================================
* mdac_model_load.sp -- behavioural MDAC stage for long model runs
* ============================================================================
* Each switch is a conductance scaled by its clock (0 to 1 with 100 ps ramps),
* so the edges keep their shape. CODE is held for a whole cycle and changes
* only while both phases are open: above 0.5 the P side takes VREFP and the N
* side VREFN, below -0.5 the reverse, and in between the sides are shorted.
.subckt mdac_stage_model VREFP VREFN VCMX VINP VINN P1 P2 CODE cs=0.4p gon=10m

* sampling caps on the stage amplifier's virtual ground, with a leak that gives
* the operating point a path while every switch is open
Csp   BP VCMX {cs}
Csn   BN VCMX {cs}
Rlp   BP VCMX 1g
Rln   BN VCMX 1g

* phase 1: track the stage input
Btip  VINP BP I = {gon}*V(P1)*(V(VINP) - V(BP))
Btin  VINN BN I = {gon}*V(P1)*(V(VINN) - V(BN))

* code decode
Bup   UP 0 V = V(CODE) > 0.5 ? 1 : 0
Bdn   DN 0 V = V(CODE) < -0.5 ? 1 : 0
Bmd   MD 0 V = 1 - V(UP) - V(DN)

* phase 2: code +1, -1 or 0
Btup  VREFP BP I = {gon}*V(P2)*V(UP)*(V(VREFP) - V(BP))
Btun  VREFN BN I = {gon}*V(P2)*V(UP)*(V(VREFN) - V(BN))
Btdp  VREFN BP I = {gon}*V(P2)*V(DN)*(V(VREFN) - V(BP))
Btdn  VREFP BN I = {gon}*V(P2)*V(DN)*(V(VREFP) - V(BN))
Btmd  BP    BN I = {gon}*V(P2)*V(MD)*(V(BP) - V(BN))
.ends mdac_stage_model
