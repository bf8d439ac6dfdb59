Replica tracking of the buffer core at code 128
* ============================================================================
* core_match.sp -- output against replica source at code 128
* ============================================================================

* Supplies come from the corner's vdd. A .param of it here would override the
* corner's, so the deck sets none and runs under signoff.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../circuits/refbuf_core.sp

* ----------------------------------------------------------------------------
* Supply, gate and trim lines
* ----------------------------------------------------------------------------
Vvdda  vdda_src 0 {vdd}
Rvdda  vdda_src vdda 0.2
Vgate  vg_src 0 2.6
Rgate  vg_src vg 1k
Vhigh  high_src 0 {vdd}
Rhigh  high_src high 100
Vlow   low_src 0 0
Rlow   low_src low 100

* ----------------------------------------------------------------------------
* Sinks, one eighth of the output current in the replica
* ----------------------------------------------------------------------------
Iout   out 0 4m
Rout   out 0 10meg
Irep   rep 0 0.5m
Rrep   rep 0 10meg

* Units 0 to 7 on, the rest and the binary and half cells off
Xdut vdda 0 vg rep out
+ low low low low low low low low high high high high high high high
+ high high high high high refbuf_core

.control
op
let track = (v(out) - v(rep))*1000
echo "track_mv = $&track"
echo "out_v = $&v(out)"
.endc

.end
