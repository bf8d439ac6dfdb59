Vrefp buffer loop
* ============================================================================
* vrefp_loop.sp -- Vrefp buffer loop gain with its real loads
* ============================================================================

* Supplies come from the corner's vdd and vddd. A .param of either here would
* override the corner's, so the deck sets none and runs under signoff.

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
.include ../circuits/ea_vrefp.sp
.include ../circuits/refbuf_core.sp
.include ../circuits/refbuf_p.sp

*-----------------------------------------------------------------------
* Supply, bias current and reference input
*-----------------------------------------------------------------------
VDDA    vdda 0       {vdd}
VBUF    vdda vdda_buf 0
IBIAS   vdda ibias   10u
RBIAS   vdda ibias   10meg
VREF    vref_src 0   1.2
RREF    vref_src vref_in 1k

*-----------------------------------------------------------------------
* Reference chain
*-----------------------------------------------------------------------
XBIAS   vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
XOPA    vdda 0 ib_opa vref_in inn_a vtop opamp_a
XR1     vtop inn_a 0 divider_r1
XR2     vtopl 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 divider_r2
XR3     vtop vtopl 0 vc1p vcm vc1n vrn divider_r3
Xlevel  vdda 0 ib_lvl vtop vtopl vtopl level_buffer

* Other bias consumers
XPREFN  ib_refn ib_refn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCMP   ib_cmp  ib_cmp  vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* k-locked sink bias, its Vrefn output into that buffer's sink diode
Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
XNsn    isn isn 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* VTOP and VRN loads besides the buffer, estimated
* Comparator input on VTOP, Vrefn error amplifier gate and comparator input on VRN
XCCMP   vtop 0 cap_cmim w=25.8u l=25.8u
XCWT    vtop 0 cparasitic c=150f
XCEAN   vrn  0 cap_cmim w=36.5u l=36.5u
XCCMPN  vrn  0 cap_cmim w=25.8u l=25.8u

*-----------------------------------------------------------------------
* Buffer at code 128
*-----------------------------------------------------------------------
XBUF    vdda_buf 0 ib_refp isp vtop fb rep vrefp
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 h refbuf_p
XCWP    vrefp 0 cparasitic c=200f

RT0     t0  0    1k
RT1     t1  0    1k
RT2     t2  0    1k
RT3     t3  0    1k
RT4     t4  0    1k
RT5     t5  0    1k
RT6     t6  0    1k
RT7     t7  0    1k
RT8     t8  vdda 1k
RT9     t9  vdda 1k
RT10    t10 vdda 1k
RT11    t11 vdda 1k
RT12    t12 vdda 1k
RT13    t13 vdda 1k
RT14    t14 vdda 1k
RB0     b0  vdda 1k
RB1     b1  vdda 1k
RB2     b2  vdda 1k
RB3     b3  vdda 1k
RH      h   vdda 1k

*-----------------------------------------------------------------------
* Loop break
*-----------------------------------------------------------------------
* Voltage and current injection at the REP to FB wire, as in opamp_a_loop.
VINJ    fb  rep  dc 0 ac 1
IINJ    0   rep  dc 0 ac 0

.control
set units=degrees
op
let offset_mv = 1000*(v(vrefp) - v(vtop))
let vg_v = v(xbuf.vg)
let headroom_v = v(vdda) - v(xbuf.vg)
let idd_buf_ma = 1000*i(vbuf)
print v(vdda) v(vtop) v(vrefp) v(rep) v(xbuf.eaout)
print offset_mv vg_v headroom_v idd_buf_ma

ac dec 40 1 1g
let tv = -v(rep)/v(fb)
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 40 1 1g
let iforward = -i(vinj)
let ti = (1 - iforward)/iforward
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)

* Loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata vrefp_loop_gain.txt tdb tph
unset wr_singlescale
unset wr_vecnames

let freq = real(frequency)

* Unity crossing
let npoints = length(tdb)
let index = 0
let ugf = -1
let pm = -999
while index < npoints - 1
  let next = index + 1
  let g0 = tdb[index]
  let g1 = tdb[next]
  if (g0 >= 0) & (g1 < 0) & (ugf < 0)
    let frac = g0/(g0 - g1)
    let ugf = exp(ln(freq[index]) + frac*(ln(freq[next]) - ln(freq[index])))
    let pm = 180 + tph[index] + frac*(tph[next] - tph[index])
  end
  let index = index + 1
end

let a0_db = tdb[0]
let ugf_mhz = ugf/1e6
let pm_deg = pm
print a0_db ugf_mhz pm_deg
.endc

.end
