Supply rejection of the analog top, VDDA to VREFP and VREFN
* ============================================================================
* psrr.sp -- AC transfer from VDDA to both references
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
Vvdda  vdda_src 0 dc {vdd} ac 1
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
print v(xdut.vtop) v(vrefp) v(vrefn)

ac dec 40 1k 1g

* Transfers are taken from the VDDA pin, behind the 0.2 Ohm of its source.
let psrr_p = db(v(vrefp)/v(vdda))
let psrr_n = db(v(vrefn)/v(vdda))
let psrr_diff = db((v(vrefp) - v(vrefn))/v(vdda))

* Probes along the paths
let gate_p = db(v(xdut.xrefbuf_p.vg)/v(vdda))
let gate_n = db(v(xdut.xrefbuf_n.vg)/v(vdda))
let eaout_p = db(v(xdut.xrefbuf_p.eaout)/v(vdda))
let eaout_n = db(v(xdut.xrefbuf_n.eaout)/v(vdda))
let vtop = db(v(xdut.vtop)/v(vdda))
let vrn = db(v(xdut.vrn)/v(vdda))

* Curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr_curves.txt psrr_p psrr_n psrr_diff
unset wr_singlescale
unset wr_vecnames

* ----------------------------------------------------------------------------
* Figures at 1, 10 and 100 MHz
* ----------------------------------------------------------------------------
* Each is interpolated in log frequency between the two points around its
* target, so that no figure rests on a .meas that could fail and keep an old
* value. A target outside the sweep prints an error in place of its figure.
* The comparisons are spelt ge and lt, because < and > redirect in a control block.
let freq = real(frequency)
let npoints = length(freq)
let positions = vector(npoints)
set separator = _
set suffix = meg_db
foreach name psrr_p psrr_n psrr_diff gate_p gate_n eaout_p eaout_n vtop vrn
  let curve = $name
  foreach mhz 1 10 100
    let target = $mhz*1e6*(1 - 1e-9)
    let found = vecmin((freq ge target)*positions + (freq lt target)*npoints)
    if (found lt 1) | (found ge npoints)
      echo "error: $mhz MHz lies outside the sweep"
    else
      let low = found - 1
      let frac = (ln($mhz*1e6) - ln(freq[low]))/(ln(freq[found]) - ln(freq[low]))
      let value = curve[low] + frac*(curve[found] - curve[low])
      echo $name$separator$mhz$suffix = $&value
    end
  end
end

* ----------------------------------------------------------------------------
* Worst transfer of the difference over the band
* ----------------------------------------------------------------------------
let psrr_diff_worst_db = vecmax(psrr_diff)
let worst_index = vecmin((psrr_diff ge psrr_diff_worst_db)*positions + (psrr_diff lt psrr_diff_worst_db)*npoints)
let psrr_diff_worst_mhz = freq[worst_index]/1e6
print psrr_diff_worst_db psrr_diff_worst_mhz
.endc

.end
