Start-up and locked difference of the k-locked sink bias
* ============================================================================
* k_lock.sp -- lock start-up from a supply ramp, and its locked difference
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/bias.sp
.include ../circuits/k_lock.sp
.include ../circuits/opamp_a.sp
.include ../circuits/divider_r1.sp
.include ../circuits/divider_r2.sp
.include ../circuits/divider_r3.sp
.include ../circuits/level_buffer.sp

* ----------------------------------------------------------------------------
* Supply ramp, bandgap and bias
* ----------------------------------------------------------------------------
* VDDA rises in 1 us from zero, so every node of the lock starts at zero
* current, and the bandgap input is there from the start.
Vvdda   vdda_src 0       pwl(0 0 1u {vdd})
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
XPrefp  ib_refp ib_refp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPrefn  ib_refn ib_refn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPcmp   ib_cmp  ib_cmp  vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Lock into the sink diodes of both buffers
* ----------------------------------------------------------------------------
Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
Visp    isp  nb  0
Visn    isn  bs  0
XNsp    nb nb 0 0 sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNsn    bs bs 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCwnb   nb 0 cparasitic c=50f
XCwbs   bs 0 cparasitic c=150f

.control
save v(vdda) v(vtop) v(xlock.sa) v(xlock.sb) v(xlock.vt2) i(visp) i(visn)
tran 2n 20u 0 10n

* Locked difference against the tap at the end of the run
let last = length(time) - 1
let difference_mv = 1000*(v(xlock.sb)[last] - v(xlock.sa)[last])
let tap_mv = 1000*(v(vtop)[last] - v(xlock.vt2)[last])
let lock_error_mv = difference_mv - tap_mv
let k_mv = difference_mv/ln(2)
let isp_ua = 1e6*i(visp)[last]
let isn_ua = 1e6*i(visn)[last]

* Start-up: the last time ISP lies outside 1 % of its final value, from the
* moment VDDA reaches 90 % of its level
let band = 0.01*abs(i(visp)[last])
let outside = abs(i(visp) - i(visp)[last]) gt band
let index = last
while (index gt 0) & (outside[index] eq 0)
  let index = index - 1
end
let settled_us = 1e6*time[index]
let ramp = 0
while v(vdda)[ramp] lt 0.9*v(vdda)[last]
  let ramp = ramp + 1
end
let start_us = settled_us - 1e6*time[ramp]

echo "difference_mv = $&difference_mv"
echo "tap_mv = $&tap_mv"
echo "lock_error_mv = $&lock_error_mv"
echo "k_mv = $&k_mv"
echo "isp_ua = $&isp_ua"
echo "isn_ua = $&isn_ua"
echo "start_us = $&start_us"
.endc

.end
