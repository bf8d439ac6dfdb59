Op-amp A loop gain
* ============================================================================
* opamp_a_loop.sp -- op-amp A loop gain with its real loads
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

* ----------------------------------------------------------------------------
* Supply, bias current and reference input
* ----------------------------------------------------------------------------
VDDA    vdda 0       {vdd}
IBIAS   vdda ibias   10u
RBIAS   vdda ibias   10meg
VREF    vref_src 0   1.2
RREF    vref_src vref_in 1k

* ----------------------------------------------------------------------------
* Reference chain
* ----------------------------------------------------------------------------
XBIAS   vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
XOPA    vdda 0 ib_opa vref_in inn vtop opamp_a
XR1     vtop fb 0 divider_r1
XR2     vtopl 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 divider_r2
XR3     vtop vtopl 0 vc1p vcm vc1n vrn divider_r3
Xlevel  vdda 0 ib_lvl vtop vtopl vtopl level_buffer

* Other bias consumers
XPREFP  ib_refp ib_refp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPREFN  ib_refn ib_refn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCMP   ib_cmp  ib_cmp  vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* k-locked sink bias on VTOP, its outputs into the buffers' sink diodes
Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
XNsp    isp isp 0 0 sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNsn    isn isn 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* VTOP loads
* Vrefp error amplifier gate and a connected comparator input, estimated
XCEA    vtop 0 cap_cmim w=36.5u l=36.5u
XCCMP   vtop 0 cap_cmim w=25.8u l=25.8u
XCWT    vtop 0 cparasitic c=100f
* Vrefn error amplifier gate and comparator input on VRN
XCEAN   vrn  0 cap_cmim w=36.5u l=36.5u
XCCMPN  vrn  0 cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* Voltage and current injection at the FB to INN wire. Both sides keep their
* own impedances, so the loop gain follows from the two runs without approximation.
VINJ    inn fb  dc 0 ac 1
IINJ    0   fb  dc 0 ac 0

.control
set units=degrees
op
print v(vtop) v(fb) v(vrn) v(vl3_0) v(vl3_5) i(vdda)

* Loop error on the reference difference, Vrefp - Vrefn = VTOP x 8/12
let share_mv = 1000*(5/4)*(8/12)*(v(fb) - v(vref_in))
print share_mv

* The dominant pole sits at 2 to 8 Hz, so the sweep starts well below it for A0.
ac dec 40 0.01 1g
let tv = -v(fb)/v(inn)
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 40 0.01 1g
let iforward = -i(vinj)
let ti = (1 - iforward)/iforward
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)

* Loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata opamp_a_loop_gain.txt tdb tph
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
