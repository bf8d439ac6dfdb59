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

* ----------------------------------------------------------------------------
* comparator and CMFB caps of one stage
* ----------------------------------------------------------------------------
* Each cap takes the stage input in phase 1 and its tap in phase 2. Their
* values follow cap_cmim in the kit, area times cap_carea of the corner plus
* 40 aF/um of edge: 2.5u square for the comparators, 3.6u for CMFB.
.subckt mdac_taps_model VC1P VCM VC1N VINP VINN P1 P2 VSS gon=1m
+ ck={2.5*2.5*cap_carea + 4*2.5*40e-18} cm={3.6*3.6*cap_carea + 4*3.6*40e-18}

* caps, with a leak for the operating point
Ckp   KP  VSS {ck}
Ckn   KN  VSS {ck}
Ckm   KM  VSS {cm}
Rlkp  KP  VSS 1g
Rlkn  KN  VSS 1g
Rlkm  KM  VSS 1g

* phase 1: stage input
Bkp1  VINP KP I = {gon}*V(P1)*(V(VINP) - V(KP))
Bkn1  VINN KN I = {gon}*V(P1)*(V(VINN) - V(KN))
Bkm1  VINP KM I = {gon}*V(P1)*(V(VINP) - V(KM))

* phase 2: taps
Bkp2  VC1P KP I = {gon}*V(P2)*(V(VC1P) - V(KP))
Bkn2  VC1N KN I = {gon}*V(P2)*(V(VC1N) - V(KN))
Bkm2  VCM  KM I = {gon}*V(P2)*(V(VCM) - V(KM))
.ends mdac_taps_model

* ----------------------------------------------------------------------------
* 3-bit last stage: six flash caps on the R2 taps
* ----------------------------------------------------------------------------
.subckt flash3_model VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5 VIN P1 P2 VSS gon=1m
+ cf={3.6*3.6*cap_carea + 4*3.6*40e-18}
C0   K0  VSS {cf}
C1   K1  VSS {cf}
C2   K2  VSS {cf}
C3   K3  VSS {cf}
C4   K4  VSS {cf}
C5   K5  VSS {cf}
Rl0  K0  VSS 1g
Rl1  K1  VSS 1g
Rl2  K2  VSS 1g
Rl3  K3  VSS 1g
Rl4  K4  VSS 1g
Rl5  K5  VSS 1g
Ba0  VIN K0 I = {gon}*V(P1)*(V(VIN) - V(K0))
Ba1  VIN K1 I = {gon}*V(P1)*(V(VIN) - V(K1))
Ba2  VIN K2 I = {gon}*V(P1)*(V(VIN) - V(K2))
Ba3  VIN K3 I = {gon}*V(P1)*(V(VIN) - V(K3))
Ba4  VIN K4 I = {gon}*V(P1)*(V(VIN) - V(K4))
Ba5  VIN K5 I = {gon}*V(P1)*(V(VIN) - V(K5))
Bb0  VL3_0 K0 I = {gon}*V(P2)*(V(VL3_0) - V(K0))
Bb1  VL3_1 K1 I = {gon}*V(P2)*(V(VL3_1) - V(K1))
Bb2  VL3_2 K2 I = {gon}*V(P2)*(V(VL3_2) - V(K2))
Bb3  VL3_3 K3 I = {gon}*V(P2)*(V(VL3_3) - V(K3))
Bb4  VL3_4 K4 I = {gon}*V(P2)*(V(VL3_4) - V(K4))
Bb5  VL3_5 K5 I = {gon}*V(P2)*(V(VL3_5) - V(K5))
.ends flash3_model
