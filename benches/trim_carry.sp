Trim carries of both buffers under mismatch
* ============================================================================
* trim_carry.sp -- thermometer carry errors of both buffers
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
.include ../circuits/ea_vrefp.sp
.include ../circuits/ea_vrefn.sp
.include ../circuits/refbuf_core.sp
.include ../circuits/refbuf_p.sp
.include ../circuits/refbuf_n.sp
.include ../benches/trim_lines.sp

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
* Reference chain and buffers
* ----------------------------------------------------------------------------
Xbias   vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
Xopa    vdda 0 ib_opa vref_in fb vtop opamp_a
Xr1     vtop fb 0 divider_r1
Xr2     vtopl 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 divider_r2
Xr3     vtop vtopl 0 vc1p vcm vc1n vrn divider_r3
Xlevel  vdda 0 ib_lvl vtop vtopl vtopl level_buffer
XPcmp   ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
Xrefbuf_p vdda 0 ib_refp isp vtop repp repp vrefp
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 bp0 bp1 bp2 bp3 hp refbuf_p
Xrefbuf_n vdda 0 ib_refn isn vrn repn repn vrefn
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 bn0 bn1 bn2 bn3 hn refbuf_n

* ----------------------------------------------------------------------------
* Trim lines from one code source
* ----------------------------------------------------------------------------
* VDDA-level lines straight from the code, with the half cell off. The
* level-shifter latches are left out because a DC sweep cannot follow them
* from code to code.
Vcode   code 0 128
Vhalf   half 0 0
XLp     code half tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 bp0 bp1 bp2 bp3 hp trim_lines
XLn     code half tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 bn0 bn1 bn2 bn3 hn trim_lines

.control
* ----------------------------------------------------------------------------
* Output at every code
* ----------------------------------------------------------------------------
* Two DC sweeps from code 128, where the operating point converges, each code
* starting from the solution of the one before.
dc Vcode 128 255 1
let up_p = 1000*(v(vrefp) - v(vtop))
let up_n = 1000*(v(vrefn) - v(vrn))
dc Vcode 128 0 -1
let down_p = 1000*(v(vrefp) - v(vtop))
let down_n = 1000*(v(vrefn) - v(vrn))

let out_p = vector(256)
let out_n = vector(256)
let index = 0
while index lt 129
  let out_p[128 - index] = down_p[index]
  let out_n[128 - index] = down_n[index]
  if index lt 128
    let out_p[128 + index] = dc1.up_p[index]
    let out_n[128 + index] = dc1.up_n[index]
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Carry errors
* ----------------------------------------------------------------------------
* Each carry from 16k - 1 to 16k is taken against the mean step of the 16
* codes around it, from 16k - 8 to 16k + 8. That span is exactly one unit
* cell, so the reference step does not lean on the one-finger LSB cell.
let carry_p_steps = 0
let carry_n_steps = 0
let carry_p_code = 0
let carry_n_code = 0
let carry = 1
while carry lt 16
  let upper = 16*carry
  let mean_p = (out_p[upper + 8] - out_p[upper - 8])/16
  let mean_n = (out_n[upper + 8] - out_n[upper - 8])/16
  let error_p = (out_p[upper] - out_p[upper - 1])/mean_p - 1
  let error_n = (out_n[upper] - out_n[upper - 1])/mean_n - 1
  echo "carry to $&upper: $&error_p, $&error_n steps"
  if abs(error_p) gt carry_p_steps
    let carry_p_steps = abs(error_p)
    let carry_p_code = upper
  end
  if abs(error_n) gt carry_n_steps
    let carry_n_steps = abs(error_n)
    let carry_n_code = upper
  end
  let carry = carry + 1
end

let step_128_p_mv = (out_p[136] - out_p[120])/16
let step_128_n_mv = (out_n[136] - out_n[120])/16
let untrimmed_p_mv = out_p[128]
let untrimmed_n_mv = out_n[128]
echo "untrimmed_p_mv = $&untrimmed_p_mv"
echo "untrimmed_n_mv = $&untrimmed_n_mv"
echo "step_128_p_mv = $&step_128_p_mv"
echo "step_128_n_mv = $&step_128_n_mv"
echo "carry_p_code = $&carry_p_code"
echo "carry_n_code = $&carry_n_code"
echo "carry_p_steps = $&carry_p_steps"
echo "carry_n_steps = $&carry_n_steps"
.endc

.end
