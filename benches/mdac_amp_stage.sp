* ============================================================================
* mdac_amp_stage.sp -- MDAC stage with a flip-around amplifier
* ============================================================================

* Same ports and reference side as mdac_stage. The top plates sit on the
* amplifier input XP or XN instead of an ideal virtual ground, so part of each
* reference charge arrives only as the amplifier settles. Each side has its own
* one-pole amplifier about VCMX, which holds the common mode as fast as the
* difference. The amplifier-side switches are conductances scaled by their
* clock, because the residue may swing below ground and above VDDA with random
* codes, where a transistor switch would clamp on its junctions.
.subckt mdac_amp_stage VDDA VSS VREFP VREFN VCMX VC1P VCM VC1N VINP VINN
+ P1 P1B P2 P2B UP UPB DN DNB MID MIDB side=16.3u wn=20u wp=40u
+ cp=0.1p cl=0.43p gm=3.26m ro=3.07meg vdd=3.3 gon=50m

* sampling and feedback caps, Cf = Cs
XCsp BP XP cap_cmim w={side} l={side}
XCsn BN XN cap_cmim w={side} l={side}
XCfp FP XP cap_cmim w={side} l={side}
XCfn FN XN cap_cmim w={side} l={side}
Cpp  XP VSS {cp}
Cpn  XN VSS {cp}

* phase 1: both caps track the stage input, top plates and outputs reset
XTip VINP BP P1 P1B VDDA VSS load_tgate wn={wn} wp={wp}
XTin VINN BN P1 P1B VDDA VSS load_tgate wn={wn} wp={wp}
Bfip VINP FP I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(VINP) - V(FP))
Bfin VINN FN I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(VINN) - V(FN))
Bxp  XP VCMX I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(XP) - V(VCMX))
Bxn  XN VCMX I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(XN) - V(VCMX))
Bop  OP VCMX I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(OP) - V(VCMX))
Bon  ON VCMX I = {gon}*min(max(V(P1)/{vdd}, 0), 1)*(V(ON) - V(VCMX))

* phase 2: code +1, -1 or 0 on Cs, Cf flipped around the amplifier
XTup VREFP BP UP UPB VDDA VSS load_tgate wn={wn} wp={wp}
XTun VREFN BN UP UPB VDDA VSS load_tgate wn={wn} wp={wp}
XTdp VREFN BP DN DNB VDDA VSS load_tgate wn={wn} wp={wp}
XTdn VREFP BN DN DNB VDDA VSS load_tgate wn={wn} wp={wp}
XTmd BP    BN MID MIDB VDDA VSS load_tgate wn={wn} wp={wp}
Bffp FP OP I = {gon}*min(max(V(P2)/{vdd}, 0), 1)*(V(FP) - V(OP))
Bffn FN ON I = {gon}*min(max(V(P2)/{vdd}, 0), 1)*(V(FN) - V(ON))

* amplifiers: gm into the output load, gain gm x ro
Gap  OP VSS XP VCMX {gm}
Gan  ON VSS XN VCMX {gm}
Rap  OP VCMX {ro}
Ran  ON VCMX {ro}
Clp  OP VSS {cl}
Cln  ON VSS {cl}

* comparator and CMFB caps: input in phase 1, reference tap in phase 2
XCkp KP VSS cap_cmim w=2.5u l=2.5u
XCkn KN VSS cap_cmim w=2.5u l=2.5u
XCkm KM VSS cap_cmim w=3.6u l=3.6u
XTkp1 VINP KP P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkp2 VC1P KP P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XTkn1 VINN KN P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkn2 VC1N KN P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XTkm1 VINP KM P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkm2 VCM  KM P2 P2B VDDA VSS load_tgate wn=2u wp=4u

.ends mdac_amp_stage
