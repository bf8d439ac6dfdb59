Reference chain difference VTOP - VRN under mismatch
* ============================================================================
* chain.sp -- mismatch of op-amp A, R1 and R3 on VTOP - VRN
* ============================================================================

* Supplies come from the corner's vdd. A .param of it here would override the
* corner's, so the deck sets none and runs under signoff.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.include ../circuits/bias.sp
.include ../circuits/k_lock.sp
.include ../circuits/opamp_a.sp
.include ../circuits/divider_r1.sp
.include ../circuits/divider_r2.sp
.include ../circuits/divider_r3.sp
.include ../circuits/level_buffer.sp

* ----------------------------------------------------------------------------
* Supply, bias current and bandgap
* ----------------------------------------------------------------------------
Vvdda   vdda_src 0       {vdd}
Rvdda   vdda_src vdda    0.2
Vref    vref_src 0       1.2
Rref    vref_src vref_in 1k
Ibias   vdda ibias       10u
Rbias   vdda ibias       10meg

* ----------------------------------------------------------------------------
* Reference chain
* ----------------------------------------------------------------------------
Xbias   vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
Xopa    vdda 0 ib_opa vref_in fb vtop opamp_a
Xr1     vtop fb 0 divider_r1
Xr2     vtopl 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 divider_r2
Xr3     vtop vtopl 0 vc1p vcm vc1n vrn divider_r3
Xlevel  vdda 0 ib_lvl vtop vtopl vtopl level_buffer

* other bias consumers
XPrefp  ib_refp ib_refp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPrefn  ib_refn ib_refn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPcmp   ib_cmp  ib_cmp  vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* k-locked sink bias on VTOP, its outputs into the buffers' sink diodes
Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
XNsp    isp isp 0 0 sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNsn    isn isn 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ----------------------------------------------------------------------------
* Difference of the two buffer targets
* ----------------------------------------------------------------------------
* VTOP is 5/4 of VREF_IN and VRN a third of VTOP, so the difference is
* 2/3 x 5/4 x 1.2 V = 1.000 V. Its error against 1.000 V is printed beside it.
.control
op
let diff_mv = 1000*(v(vtop) - v(vrn))
let diff_error_mv = diff_mv - 1000
let vtop_error_mv = 1000*(v(vtop) - 1.5)
let vrn_error_mv = 1000*(v(vrn) - 0.5)
let opamp_a_input_mv = 1000*(v(fb) - v(vref_in))
echo "diff_mv = $&diff_mv"
echo "diff_error_mv = $&diff_error_mv"
echo "vtop_error_mv = $&vtop_error_mv"
echo "vrn_error_mv = $&vrn_error_mv"
echo "opamp_a_input_mv = $&opamp_a_input_mv"
.endc

.end
