* ============================================================================
* refdrive_analog.sp -- analog top of the reference driver
* ============================================================================
.subckt refdrive_analog VDDA VDDD VSS VREF_IN IBIAS VREFP VREFN VC1P VCM VC1N
+ VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5
+ UNITP0 UNITP1 UNITP2 UNITP3 UNITP4 UNITP5 UNITP6 UNITP7 UNITP8 UNITP9
+ UNITP10 UNITP11 UNITP12 UNITP13 UNITP14 LOWP0 LOWP1 LOWP2 LOWP3 HALFP
+ UNITN0 UNITN1 UNITN2 UNITN3 UNITN4 UNITN5 UNITN6 UNITN7 UNITN8 UNITN9
+ UNITN10 UNITN11 UNITN12 UNITN13 UNITN14 LOWN0 LOWN1 LOWN2 LOWN3 HALFN
+ PRE SEL SWAP STB PD CMP

* bias and reference chain
Xbias     VDDA VSS IBIAS IB_OPA IB_REFP IB_REFN IB_CMP IB_LOCK IB_LVL bias
Xopamp_a  VDDA VSS IB_OPA VREF_IN FB VTOP opamp_a
Xr1       VTOP FB VSS divider_r1
Xr2       VTOPL VSS VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5 divider_r2
Xr3       VTOP VTOPL VSS VC1P VCM VC1N VRN divider_r3
Xlevel    VDDA VSS IB_LVL VTOP VTOPL VTOPL level_buffer

* buffers and their k-locked sink bias
Xlock     VDDA VSS IB_LOCK VTOP LOCKG LOCKG LOCKN LOCKN ISP ISN k_lock

* The replica feedback leaves each buffer and returns on FB, so that the loop
* benches can open it. Here it is a wire.
Xrefbuf_p VDDA VSS IB_REFP ISP VTOP REPP REPP VREFP
+ TRIMBP0 TRIMBP1 TRIMBP2 TRIMBP3 TRIMBP4 TRIMBP5 TRIMBP6 TRIMBP7 TRIMBP8 TRIMBP9
+ TRIMBP10 TRIMBP11 TRIMBP12 TRIMBP13 TRIMBP14 TRIMBP15 TRIMBP16 TRIMBP17 TRIMBP18 TRIMBP19 refbuf_p
Xrefbuf_n VDDA VSS IB_REFN ISN VRN REPN REPN VREFN
+ TRIMBN0 TRIMBN1 TRIMBN2 TRIMBN3 TRIMBN4 TRIMBN5 TRIMBN6 TRIMBN7 TRIMBN8 TRIMBN9
+ TRIMBN10 TRIMBN11 TRIMBN12 TRIMBN13 TRIMBN14 TRIMBN15 TRIMBN16 TRIMBN17 TRIMBN18 TRIMBN19 refbuf_n

* trim level shifters, OUTB low turns a cell on
Xls_p0   VDDD VDDA VSS UNITP0  TRIMP0   TRIMBP0   level_shifter
Xls_p1   VDDD VDDA VSS UNITP1  TRIMP1   TRIMBP1   level_shifter
Xls_p2   VDDD VDDA VSS UNITP2  TRIMP2   TRIMBP2   level_shifter
Xls_p3   VDDD VDDA VSS UNITP3  TRIMP3   TRIMBP3   level_shifter
Xls_p4   VDDD VDDA VSS UNITP4  TRIMP4   TRIMBP4   level_shifter
Xls_p5   VDDD VDDA VSS UNITP5  TRIMP5   TRIMBP5   level_shifter
Xls_p6   VDDD VDDA VSS UNITP6  TRIMP6   TRIMBP6   level_shifter
Xls_p7   VDDD VDDA VSS UNITP7  TRIMP7   TRIMBP7   level_shifter
Xls_p8   VDDD VDDA VSS UNITP8  TRIMP8   TRIMBP8   level_shifter
Xls_p9   VDDD VDDA VSS UNITP9  TRIMP9   TRIMBP9   level_shifter
Xls_p10  VDDD VDDA VSS UNITP10 TRIMP10  TRIMBP10  level_shifter
Xls_p11  VDDD VDDA VSS UNITP11 TRIMP11  TRIMBP11  level_shifter
Xls_p12  VDDD VDDA VSS UNITP12 TRIMP12  TRIMBP12  level_shifter
Xls_p13  VDDD VDDA VSS UNITP13 TRIMP13  TRIMBP13  level_shifter
Xls_p14  VDDD VDDA VSS UNITP14 TRIMP14  TRIMBP14  level_shifter
Xls_p15  VDDD VDDA VSS LOWP0   TRIMP15  TRIMBP15  level_shifter
Xls_p16  VDDD VDDA VSS LOWP1   TRIMP16  TRIMBP16  level_shifter
Xls_p17  VDDD VDDA VSS LOWP2   TRIMP17  TRIMBP17  level_shifter
Xls_p18  VDDD VDDA VSS LOWP3   TRIMP18  TRIMBP18  level_shifter
Xls_p19  VDDD VDDA VSS HALFP   TRIMP19  TRIMBP19  level_shifter
Xls_n0   VDDD VDDA VSS UNITN0  TRIMN0   TRIMBN0   level_shifter
Xls_n1   VDDD VDDA VSS UNITN1  TRIMN1   TRIMBN1   level_shifter
Xls_n2   VDDD VDDA VSS UNITN2  TRIMN2   TRIMBN2   level_shifter
Xls_n3   VDDD VDDA VSS UNITN3  TRIMN3   TRIMBN3   level_shifter
Xls_n4   VDDD VDDA VSS UNITN4  TRIMN4   TRIMBN4   level_shifter
Xls_n5   VDDD VDDA VSS UNITN5  TRIMN5   TRIMBN5   level_shifter
Xls_n6   VDDD VDDA VSS UNITN6  TRIMN6   TRIMBN6   level_shifter
Xls_n7   VDDD VDDA VSS UNITN7  TRIMN7   TRIMBN7   level_shifter
Xls_n8   VDDD VDDA VSS UNITN8  TRIMN8   TRIMBN8   level_shifter
Xls_n9   VDDD VDDA VSS UNITN9  TRIMN9   TRIMBN9   level_shifter
Xls_n10  VDDD VDDA VSS UNITN10 TRIMN10  TRIMBN10  level_shifter
Xls_n11  VDDD VDDA VSS UNITN11 TRIMN11  TRIMBN11  level_shifter
Xls_n12  VDDD VDDA VSS UNITN12 TRIMN12  TRIMBN12  level_shifter
Xls_n13  VDDD VDDA VSS UNITN13 TRIMN13  TRIMBN13  level_shifter
Xls_n14  VDDD VDDA VSS UNITN14 TRIMN14  TRIMBN14  level_shifter
Xls_n15  VDDD VDDA VSS LOWN0   TRIMN15  TRIMBN15  level_shifter
Xls_n16  VDDD VDDA VSS LOWN1   TRIMN16  TRIMBN16  level_shifter
Xls_n17  VDDD VDDA VSS LOWN2   TRIMN17  TRIMBN17  level_shifter
Xls_n18  VDDD VDDA VSS LOWN3   TRIMN18  TRIMBN18  level_shifter
Xls_n19  VDDD VDDA VSS HALFN   TRIMN19  TRIMBN19  level_shifter

* comparator and its control shifters
Xls_pre   VDDD VDDA VSS PRE PRE_HV PRE_HVB level_shifter
Xls_sel   VDDD VDDA VSS SEL SEL_HV SEL_HVB level_shifter
Xls_swap  VDDD VDDA VSS SWAP SWAP_HV SWAP_HVB level_shifter
Xls_stb   VDDD VDDA VSS STB STB_HV STB_HVB level_shifter
Xls_pd    VDDD VDDA VSS PD PD_HV PD_HVB level_shifter
Xcmp      VDDA VDDD VSS IB_CMP VREFP VTOP VREFN VRN PRE_HV SEL_HV SWAP_HV STB_HV PD_HV CMP cal_comparator

* wire loads
* The reference nets cross the macro from the buffers to the comparator and the pins; about 0.1 fF/um on Metal3.
XCw_vtop  VTOP  VSS cparasitic c=150f
XCw_vrn   VRN   VSS cparasitic c=80f
XCw_vrefp VREFP VSS cparasitic c=200f
XCw_vrefn VREFN VSS cparasitic c=200f
XCw_tp0   TRIMBP0   VSS cparasitic c=20f
XCw_tp1   TRIMBP1   VSS cparasitic c=20f
XCw_tp2   TRIMBP2   VSS cparasitic c=20f
XCw_tp3   TRIMBP3   VSS cparasitic c=20f
XCw_tp4   TRIMBP4   VSS cparasitic c=20f
XCw_tp5   TRIMBP5   VSS cparasitic c=20f
XCw_tp6   TRIMBP6   VSS cparasitic c=20f
XCw_tp7   TRIMBP7   VSS cparasitic c=20f
XCw_tp8   TRIMBP8   VSS cparasitic c=20f
XCw_tp9   TRIMBP9   VSS cparasitic c=20f
XCw_tp10  TRIMBP10  VSS cparasitic c=20f
XCw_tp11  TRIMBP11  VSS cparasitic c=20f
XCw_tp12  TRIMBP12  VSS cparasitic c=20f
XCw_tp13  TRIMBP13  VSS cparasitic c=20f
XCw_tp14  TRIMBP14  VSS cparasitic c=20f
XCw_tp15  TRIMBP15  VSS cparasitic c=20f
XCw_tp16  TRIMBP16  VSS cparasitic c=20f
XCw_tp17  TRIMBP17  VSS cparasitic c=20f
XCw_tp18  TRIMBP18  VSS cparasitic c=20f
XCw_tp19  TRIMBP19  VSS cparasitic c=20f
XCw_tn0   TRIMBN0   VSS cparasitic c=20f
XCw_tn1   TRIMBN1   VSS cparasitic c=20f
XCw_tn2   TRIMBN2   VSS cparasitic c=20f
XCw_tn3   TRIMBN3   VSS cparasitic c=20f
XCw_tn4   TRIMBN4   VSS cparasitic c=20f
XCw_tn5   TRIMBN5   VSS cparasitic c=20f
XCw_tn6   TRIMBN6   VSS cparasitic c=20f
XCw_tn7   TRIMBN7   VSS cparasitic c=20f
XCw_tn8   TRIMBN8   VSS cparasitic c=20f
XCw_tn9   TRIMBN9   VSS cparasitic c=20f
XCw_tn10  TRIMBN10  VSS cparasitic c=20f
XCw_tn11  TRIMBN11  VSS cparasitic c=20f
XCw_tn12  TRIMBN12  VSS cparasitic c=20f
XCw_tn13  TRIMBN13  VSS cparasitic c=20f
XCw_tn14  TRIMBN14  VSS cparasitic c=20f
XCw_tn15  TRIMBN15  VSS cparasitic c=20f
XCw_tn16  TRIMBN16  VSS cparasitic c=20f
XCw_tn17  TRIMBN17  VSS cparasitic c=20f
XCw_tn18  TRIMBN18  VSS cparasitic c=20f
XCw_tn19  TRIMBN19  VSS cparasitic c=20f
.ends refdrive_analog
