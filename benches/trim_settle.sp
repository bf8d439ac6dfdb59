Trim bit settling of both buffers through the level shifters
* ============================================================================
* trim_settle.sp -- trim code changes through the level shifters
* ============================================================================

* Supplies come from the corner's vdd and vddd. A .param of either here would
* override the corner's, so the deck sets none and runs under signoff.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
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
* Trim lines from one code source
* ----------------------------------------------------------------------------
* The code is a voltage that the control section steps through the largest
* moves of the search. Every threshold of the lines sits half way between two
* codes, so a step of one code moves exactly the lines that differ. Both
* buffers take the same code. The lines stand for the logic's outputs at VDDD
* levels and drive the level shifters through 200 Ohm.
Vcode  code 0 pwl(0 128 200n 128 200.01n 192 400n 192 400.01n 127 600n 127 600.01n 128 800n 128 800.01n 64)
Vhalf  half 0 0
Bunitp0   unitp0_src 0 V = {vddd}*(V(code) > 15.5)
Bunitp1   unitp1_src 0 V = {vddd}*(V(code) > 31.5)
Bunitp2   unitp2_src 0 V = {vddd}*(V(code) > 47.5)
Bunitp3   unitp3_src 0 V = {vddd}*(V(code) > 63.5)
Bunitp4   unitp4_src 0 V = {vddd}*(V(code) > 79.5)
Bunitp5   unitp5_src 0 V = {vddd}*(V(code) > 95.5)
Bunitp6   unitp6_src 0 V = {vddd}*(V(code) > 111.5)
Bunitp7   unitp7_src 0 V = {vddd}*(V(code) > 127.5)
Bunitp8   unitp8_src 0 V = {vddd}*(V(code) > 143.5)
Bunitp9   unitp9_src 0 V = {vddd}*(V(code) > 159.5)
Bunitp10  unitp10_src 0 V = {vddd}*(V(code) > 175.5)
Bunitp11  unitp11_src 0 V = {vddd}*(V(code) > 191.5)
Bunitp12  unitp12_src 0 V = {vddd}*(V(code) > 207.5)
Bunitp13  unitp13_src 0 V = {vddd}*(V(code) > 223.5)
Bunitp14  unitp14_src 0 V = {vddd}*(V(code) > 239.5)
Blowp0    lowp0_src 0 V = {vddd}*(floor((V(code) + 0.5)/1) - 2*floor((V(code) + 0.5)/2))
Blowp1    lowp1_src 0 V = {vddd}*(floor((V(code) + 0.5)/2) - 2*floor((V(code) + 0.5)/4))
Blowp2    lowp2_src 0 V = {vddd}*(floor((V(code) + 0.5)/4) - 2*floor((V(code) + 0.5)/8))
Blowp3    lowp3_src 0 V = {vddd}*(floor((V(code) + 0.5)/8) - 2*floor((V(code) + 0.5)/16))
Bhalfp     halfp_src 0 V = {vddd}*(V(half) > 0.5)
Runitp0    unitp0_src unitp0 200
Runitp1    unitp1_src unitp1 200
Runitp2    unitp2_src unitp2 200
Runitp3    unitp3_src unitp3 200
Runitp4    unitp4_src unitp4 200
Runitp5    unitp5_src unitp5 200
Runitp6    unitp6_src unitp6 200
Runitp7    unitp7_src unitp7 200
Runitp8    unitp8_src unitp8 200
Runitp9    unitp9_src unitp9 200
Runitp10   unitp10_src unitp10 200
Runitp11   unitp11_src unitp11 200
Runitp12   unitp12_src unitp12 200
Runitp13   unitp13_src unitp13 200
Runitp14   unitp14_src unitp14 200
Rlowp0     lowp0_src lowp0 200
Rlowp1     lowp1_src lowp1 200
Rlowp2     lowp2_src lowp2 200
Rlowp3     lowp3_src lowp3 200
Rhalfp     halfp_src halfp 200
Bunitn0   unitn0_src 0 V = {vddd}*(V(code) > 15.5)
Bunitn1   unitn1_src 0 V = {vddd}*(V(code) > 31.5)
Bunitn2   unitn2_src 0 V = {vddd}*(V(code) > 47.5)
Bunitn3   unitn3_src 0 V = {vddd}*(V(code) > 63.5)
Bunitn4   unitn4_src 0 V = {vddd}*(V(code) > 79.5)
Bunitn5   unitn5_src 0 V = {vddd}*(V(code) > 95.5)
Bunitn6   unitn6_src 0 V = {vddd}*(V(code) > 111.5)
Bunitn7   unitn7_src 0 V = {vddd}*(V(code) > 127.5)
Bunitn8   unitn8_src 0 V = {vddd}*(V(code) > 143.5)
Bunitn9   unitn9_src 0 V = {vddd}*(V(code) > 159.5)
Bunitn10  unitn10_src 0 V = {vddd}*(V(code) > 175.5)
Bunitn11  unitn11_src 0 V = {vddd}*(V(code) > 191.5)
Bunitn12  unitn12_src 0 V = {vddd}*(V(code) > 207.5)
Bunitn13  unitn13_src 0 V = {vddd}*(V(code) > 223.5)
Bunitn14  unitn14_src 0 V = {vddd}*(V(code) > 239.5)
Blown0    lown0_src 0 V = {vddd}*(floor((V(code) + 0.5)/1) - 2*floor((V(code) + 0.5)/2))
Blown1    lown1_src 0 V = {vddd}*(floor((V(code) + 0.5)/2) - 2*floor((V(code) + 0.5)/4))
Blown2    lown2_src 0 V = {vddd}*(floor((V(code) + 0.5)/4) - 2*floor((V(code) + 0.5)/8))
Blown3    lown3_src 0 V = {vddd}*(floor((V(code) + 0.5)/8) - 2*floor((V(code) + 0.5)/16))
Bhalfn     halfn_src 0 V = {vddd}*(V(half) > 0.5)
Runitn0    unitn0_src unitn0 200
Runitn1    unitn1_src unitn1 200
Runitn2    unitn2_src unitn2 200
Runitn3    unitn3_src unitn3 200
Runitn4    unitn4_src unitn4 200
Runitn5    unitn5_src unitn5 200
Runitn6    unitn6_src unitn6 200
Runitn7    unitn7_src unitn7 200
Runitn8    unitn8_src unitn8 200
Runitn9    unitn9_src unitn9 200
Runitn10   unitn10_src unitn10 200
Runitn11   unitn11_src unitn11 200
Runitn12   unitn12_src unitn12 200
Runitn13   unitn13_src unitn13 200
Runitn14   unitn14_src unitn14 200
Rlown0     lown0_src lown0 200
Rlown1     lown1_src lown1 200
Rlown2     lown2_src lown2 200
Rlown3     lown3_src lown3 200
Rhalfn     halfn_src halfn 200

* comparator powered down
Vctl   ctl_src 0 0
Rctl   ctl_src ctl 100
Vpd    pd_src 0 {vddd}
Rpd    pd_src pd 100

Xdut vdda vddd 0 vref_in ibias vrefp vrefn vc1p vcm vc1n vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5
+ unitp0 unitp1 unitp2 unitp3 unitp4 unitp5 unitp6 unitp7 unitp8 unitp9
+ unitp10 unitp11 unitp12 unitp13 unitp14 lowp0 lowp1 lowp2 lowp3 halfp
+ unitn0 unitn1 unitn2 unitn3 unitn4 unitn5 unitn6 unitn7 unitn8 unitn9
+ unitn10 unitn11 unitn12 unitn13 unitn14 lown0 lown1 lown2 lown3 halfn
+ ctl ctl ctl ctl pd cmp refdrive_analog

.control
* ----------------------------------------------------------------------------
* Bit settling through the level shifters
* ----------------------------------------------------------------------------
* From code 128 the code steps to 192, 127, 128 and 64, every 200 ns, the
* largest moves of the search and the carry at mid code. The search strobes
* three clock cycles after it applies a code, so the error is taken 30 ns
* after each change against the value 170 ns later, in steps of the mean step
* from code 128 to 192.
tran 0.1n 1000n 0 0.2n
let error_p = v(vrefp) - v(xdut.vtop)
let error_n = v(vrefn) - v(xdut.vrn)
set settle_p = 0
set settle_n = 0
foreach change 200 400 600 800
  let strobe = ($change + 30)*1e-9
  let settled = ($change + 200)*1e-9
  meas tran strobe_p find error_p at=$&strobe
  meas tran settled_p find error_p at=$&settled
  meas tran strobe_n find error_n at=$&strobe
  meas tran settled_n find error_n at=$&settled
  let miss_p = abs(strobe_p - settled_p)*1000
  let miss_n = abs(strobe_n - settled_n)*1000
  echo "change at $change ns: $&miss_p mV, $&miss_n mV"
  if miss_p gt $settle_p
    set settle_p = "$&miss_p"
  end
  if miss_n gt $settle_n
    set settle_n = "$&miss_n"
  end
end

* mean step from code 128 to 192, settled
meas tran at_128_p find error_p at=199n
meas tran at_192_p find error_p at=399n
meas tran at_128_n find error_n at=199n
meas tran at_192_n find error_n at=399n
let mean_p = (at_192_p - at_128_p)*1000/64
let mean_n = (at_192_n - at_128_n)*1000/64
let settle_p_steps = $settle_p/mean_p
let settle_n_steps = $settle_n/mean_n
echo "settle_p_mv = $settle_p"
echo "settle_n_mv = $settle_n"
echo "settle_p_steps = $&settle_p_steps"
echo "settle_n_steps = $&settle_n_steps"
.endc

.end
