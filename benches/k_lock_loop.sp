Loop gains of the k-locked sink bias
* ============================================================================
* k_lock_loop.sp -- loop gain of the lock's current loop and gate loop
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
* Supply, bandgap and bias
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
XPrefp  ib_refp ib_refp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPrefn  ib_refn ib_refn vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPcmp   ib_cmp  ib_cmp  vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Lock into the sink diodes of both buffers
* ----------------------------------------------------------------------------
Xlock   vdda 0 ib_lock vtop gout gate nout ngate isp isn k_lock
XNsp    isp isp 0 0 sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNsn    isn isn 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Voltage and current injection in each wire that the analog top closes, as in
* the buffer loop benches. One loop is measured while the other stays closed.
VGINJ   gate  gout  dc 0 ac 0
IGINJ   0     gout  dc 0 ac 0
VNINJ   ngate nout  dc 0 ac 0
ININJ   0     nout  dc 0 ac 0

.control
set units=degrees
op
let k_mv = 1000*(v(xlock.sb) - v(xlock.sa))/ln(2)
echo "k_mv = $&k_mv"

* Current loop, from the amplifier output to the sink gates
alter VNINJ ac = 1
ac dec 40 1 1g
let tv = -v(nout)/v(ngate)
alter VNINJ ac = 0
alter ININJ ac = 1
ac dec 40 1 1g
let iforward = -i(vninj)
let ti = (1 - iforward)/iforward
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)
let freq = real(frequency)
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
let current_a0_db = tdb[0]
let current_ugf_mhz = ugf/1e6
let current_pm_deg = pm
echo "current_a0_db = $&current_a0_db"
echo "current_ugf_mhz = $&current_ugf_mhz"
echo "current_pm_deg = $&current_pm_deg"
alter ININJ ac = 0

* Gate loop, from the gate amplifier output to the pair gates
alter VGINJ ac = 1
ac dec 40 1 1g
let tv = -v(gout)/v(gate)
alter VGINJ ac = 0
alter IGINJ ac = 1
ac dec 40 1 1g
let iforward = -i(vginj)
let ti = (1 - iforward)/iforward
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)
let freq = real(frequency)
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
let gate_a0_db = tdb[0]
let gate_ugf_mhz = ugf/1e6
let gate_pm_deg = pm
echo "gate_a0_db = $&gate_a0_db"
echo "gate_ugf_mhz = $&gate_ugf_mhz"
echo "gate_pm_deg = $&gate_pm_deg"
.endc

.end
