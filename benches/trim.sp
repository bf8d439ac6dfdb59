Trim transfer of both buffers
* ============================================================================
* trim.sp -- trim range and steps of both buffers
* ============================================================================

* Supplies come from the corner's vdd. A .param of it here would override the
* corner's, so the deck sets none and runs under signoff.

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
.include ../circuits/ea_vrefn.sp
.include ../circuits/refbuf_core.sp
.include ../circuits/refbuf_p.sp
.include ../circuits/refbuf_n.sp
.include ../benches/trim_lines.sp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vvdda  vdda_src 0 {vdd}
Rvdda  vdda_src vdda 0.2

* ----------------------------------------------------------------------------
* Chain and buffers, for the transfer at DC
* ----------------------------------------------------------------------------
* A DC sweep cannot follow the level-shifter latches from code to code, so the
* trim lines come at VDDA levels straight from the code. The bit settling
* through the level shifters is the trim_settle bench.
Vrefdc   vrefdc_src 0 1.2
Rrefdc   vrefdc_src vrefdc 1k
Ibiasdc  vdda ibiasdc 10u
Rbiasdc  vdda ibiasdc 10meg
Vcodedc  codedc 0 128
Vhalfdc  halfdc 0 0

Xbiasdc  vdda 0 ibiasdc ibopadc ibrefpdc ibrefndc ibcmpdc iblockdc iblvldc bias
Xopadc   vdda 0 ibopadc vrefdc fbdc vtopdc opamp_a
Xr1dc    vtopdc fbdc 0 divider_r1
Xr2dc    vtopldc 0 l30dc l31dc l32dc l33dc l34dc l35dc divider_r2
Xr3dc    vtopdc vtopldc 0 vc1pdc vcmdc vc1ndc vrndc divider_r3
Xleveldc vdda 0 iblvldc vtopdc vtopldc vtopldc level_buffer
XPcmpdc  ibcmpdc ibcmpdc vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XLpdc    codedc halfdc tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 bp0 bp1 bp2 bp3 hp trim_lines
XLndc    codedc halfdc tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 bn0 bn1 bn2 bn3 hn trim_lines
Xlockdc  vdda 0 iblockdc vtopdc lockgdc lockgdc lockndc lockndc ispdc isndc k_lock
Xrefpdc  vdda 0 ibrefpdc ispdc vtopdc reppdc reppdc vrefpdc
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 bp0 bp1 bp2 bp3 hp refbuf_p
Xrefndc  vdda 0 ibrefndc isndc vrndc repndc repndc vrefndc
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 bn0 bn1 bn2 bn3 hn refbuf_n

.control
* ----------------------------------------------------------------------------
* Transfer at DC
* ----------------------------------------------------------------------------
* Two sweeps from code 128, where the operating point converges, each code
* starting from the solution of the one before, then the half cell at code 0.
dc Vcodedc 128 255 1
let up_p = 1000*(v(vrefpdc) - v(vtopdc))
let up_n = 1000*(v(vrefndc) - v(vrndc))
dc Vcodedc 128 0 -1
let down_p = 1000*(v(vrefpdc) - v(vtopdc))
let down_n = 1000*(v(vrefndc) - v(vrndc))
alter Vcodedc dc=0
dc Vhalfdc 0 1 1
let half_p = 1000*(v(vrefpdc)[1] - v(vrefpdc)[0])
let half_n = 1000*(v(vrefndc)[1] - v(vrefndc)[0])

let out_p = vector(256)
let out_n = vector(256)
let index = 0
while index lt 129
  let out_p[128 - index] = dc2.down_p[index]
  let out_n[128 - index] = dc2.down_n[index]
  if index lt 128
    let out_p[128 + index] = dc1.up_p[index]
    let out_n[128 + index] = dc1.up_n[index]
  end
  let index = index + 1
end

* largest step, and the smallest, which is negative where a step goes back
let steps_p = out_p[1,255] - out_p[0,254]
let steps_n = out_n[1,255] - out_n[0,254]
let step_p_mv = vecmax(abs(steps_p))
let step_n_mv = vecmax(abs(steps_n))
let reverse_p = vecmin(steps_p)
let reverse_n = vecmin(steps_n)

let mid_p = out_p[128]
let mid_n = out_n[128]
let up_p = out_p[255] - out_p[128]
let up_n = out_n[255] - out_n[128]
let down_p = out_p[128] - out_p[0]
let down_n = out_n[128] - out_n[0]
let carry_p = out_p[128] - out_p[127]
let carry_n = out_n[128] - out_n[127]
let range_p_mv = up_p
if down_p lt up_p
  let range_p_mv = down_p
end
let range_n_mv = up_n
if down_n lt up_n
  let range_n_mv = down_n
end
echo "untrimmed_p_mv = $&mid_p"
echo "untrimmed_n_mv = $&mid_n"
echo "span_up_p_mv = $&up_p"
echo "span_down_p_mv = $&down_p"
echo "span_up_n_mv = $&up_n"
echo "span_down_n_mv = $&down_n"
echo "range_p_mv = $&range_p_mv"
echo "range_n_mv = $&range_n_mv"
echo "step_p_mv = $&step_p_mv"
echo "step_n_mv = $&step_n_mv"
echo "smallest_step_p_mv = $&reverse_p"
echo "smallest_step_n_mv = $&reverse_n"
echo "carry_128_p_mv = $&carry_p"
echo "carry_128_n_mv = $&carry_n"
echo "half_p_mv = $&half_p"
echo "half_n_mv = $&half_n"

* Transfer curve for the datasheet
* The 256 codes go into a plot of their own with the code as its scale,
* because wrdata writes every vector against its plot's scale.
setplot new
let code = vector(256)
setscale code
let transfer_p = dc3.out_p
let transfer_n = dc3.out_n
set wr_singlescale
set wr_vecnames
wrdata trim_transfer.txt transfer_p transfer_n
unset wr_singlescale
unset wr_vecnames

.endc

.end
