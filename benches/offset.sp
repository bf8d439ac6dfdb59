Untrimmed buffer offsets at code 128
* ============================================================================
* offset.sp -- untrimmed offset of both buffers at code 128
* ============================================================================

* Supplies come from the corner's vdd and vddd. A .param of either here would
* override the corner's, so the deck sets none and runs under signoff.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/k_lock.sp
.include ../circuits/opamp_a.sp
.include ../circuits/divider_r1.sp
.include ../circuits/divider_r2.sp
.include ../circuits/divider_r3.sp
.include ../circuits/level_buffer.sp
.include ../circuits/cal_comparator.sp
.include ../circuits/level_shifter.sp
.include ../circuits/ea_vrefp.sp
.include ../circuits/ea_vrefn.sp
.include ../circuits/refbuf_core.sp
.include ../circuits/refbuf_p.sp
.include ../circuits/refbuf_n.sp
.include ../circuits/refdrive_analog.sp

* ----------------------------------------------------------------------------
* Supplies, bandgap and bias
* ----------------------------------------------------------------------------
Vvdda  vdda_src 0 {vdd}
Rvdda  vdda_src vdda 0.2
Vvddd  vddd_src 0 {vddd}
Rvddd  vddd_src vddd 1
Vref   vref_src 0 1.2
Rref   vref_src vref_in 1k
Ibias  vdda ibias 10u
Rbias  vdda ibias 10meg

* ----------------------------------------------------------------------------
* Code 128 on both buffers, comparator powered down
* ----------------------------------------------------------------------------
Vhigh  high_src 0 {vddd}
Rhigh  high_src high 100
Vlow   low_src 0 0
Rlow   low_src low 100

Xdut vdda vddd 0 vref_in ibias vrefp vrefn vc1p vcm vc1n vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5
+ high high high high high high high high low low low low low low low low low low low low
+ high high high high high high high high low low low low low low low low low low low low
+ low low low low high cmp refdrive_analog

.control
op
let offset_p = (v(vrefp) - v(xdut.vtop))*1000
let offset_n = (v(vrefn) - v(xdut.vrn))*1000
echo "offset_p_mv = $&offset_p"
echo "offset_n_mv = $&offset_n"
.endc

.end
