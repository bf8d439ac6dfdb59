* ============================================================================
* refdrive_analog.sp -- analog top of the reference driver
* ============================================================================
.subckt refdrive_analog VDDA VDDD VSS VREF_IN IBIAS VREFP VREFN VC1P VCM VC1N
+ VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5
+ CODEP0 CODEP1 CODEP2 CODEP3 CODEP4 CODEP5 CODEP6 CODEP7 HALFP
+ CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 CODEN7 HALFN
+ PRE SEL SWAP STB PD CMP

* bias and reference chain
Xbias     VDDA VSS IBIAS IB_OPA IB_REFP IB_REFN IB_CMP bias
Xopamp_a  VDDA VSS IB_OPA VREF_IN FB VTOP opamp_a
Xr1       VTOP FB VSS divider_r1
Xr2       VTOP VSS VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5 divider_r2
Xr3       VTOP VSS VC1P VCM VC1N VRN divider_r3

* buffers
Xrefbuf_p VDDA VSS IB_REFP VTOP VREFP TRIMBP0 TRIMBP1 TRIMBP2 TRIMBP3 TRIMBP4 TRIMBP5 TRIMBP6 TRIMBP7 TRIMBPH refbuf_p
Xrefbuf_n VDDA VSS IB_REFN VRN  VREFN TRIMBN0 TRIMBN1 TRIMBN2 TRIMBN3 TRIMBN4 TRIMBN5 TRIMBN6 TRIMBN7 TRIMBNH refbuf_n

* trim level shifters, OUTB low turns a cell on
Xls_p0    VDDD VDDA VSS CODEP0 TRIMP0 TRIMBP0 level_shifter
Xls_p1    VDDD VDDA VSS CODEP1 TRIMP1 TRIMBP1 level_shifter
Xls_p2    VDDD VDDA VSS CODEP2 TRIMP2 TRIMBP2 level_shifter
Xls_p3    VDDD VDDA VSS CODEP3 TRIMP3 TRIMBP3 level_shifter
Xls_p4    VDDD VDDA VSS CODEP4 TRIMP4 TRIMBP4 level_shifter
Xls_p5    VDDD VDDA VSS CODEP5 TRIMP5 TRIMBP5 level_shifter
Xls_p6    VDDD VDDA VSS CODEP6 TRIMP6 TRIMBP6 level_shifter
Xls_p7    VDDD VDDA VSS CODEP7 TRIMP7 TRIMBP7 level_shifter
Xls_ph    VDDD VDDA VSS HALFP TRIMPH TRIMBPH level_shifter
Xls_n0    VDDD VDDA VSS CODEN0 TRIMN0 TRIMBN0 level_shifter
Xls_n1    VDDD VDDA VSS CODEN1 TRIMN1 TRIMBN1 level_shifter
Xls_n2    VDDD VDDA VSS CODEN2 TRIMN2 TRIMBN2 level_shifter
Xls_n3    VDDD VDDA VSS CODEN3 TRIMN3 TRIMBN3 level_shifter
Xls_n4    VDDD VDDA VSS CODEN4 TRIMN4 TRIMBN4 level_shifter
Xls_n5    VDDD VDDA VSS CODEN5 TRIMN5 TRIMBN5 level_shifter
Xls_n6    VDDD VDDA VSS CODEN6 TRIMN6 TRIMBN6 level_shifter
Xls_n7    VDDD VDDA VSS CODEN7 TRIMN7 TRIMBN7 level_shifter
Xls_nh    VDDD VDDA VSS HALFN TRIMNH TRIMBNH level_shifter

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
XCw_tp0  TRIMBP0 VSS cparasitic c=20f
XCw_tp1  TRIMBP1 VSS cparasitic c=20f
XCw_tp2  TRIMBP2 VSS cparasitic c=20f
XCw_tp3  TRIMBP3 VSS cparasitic c=20f
XCw_tp4  TRIMBP4 VSS cparasitic c=20f
XCw_tp5  TRIMBP5 VSS cparasitic c=20f
XCw_tp6  TRIMBP6 VSS cparasitic c=20f
XCw_tp7  TRIMBP7 VSS cparasitic c=20f
XCw_tpH  TRIMBPH VSS cparasitic c=20f
XCw_tn0  TRIMBN0 VSS cparasitic c=20f
XCw_tn1  TRIMBN1 VSS cparasitic c=20f
XCw_tn2  TRIMBN2 VSS cparasitic c=20f
XCw_tn3  TRIMBN3 VSS cparasitic c=20f
XCw_tn4  TRIMBN4 VSS cparasitic c=20f
XCw_tn5  TRIMBN5 VSS cparasitic c=20f
XCw_tn6  TRIMBN6 VSS cparasitic c=20f
XCw_tn7  TRIMBN7 VSS cparasitic c=20f
XCw_tnH  TRIMBNH VSS cparasitic c=20f
.ends refdrive_analog
