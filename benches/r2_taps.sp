R2 taps under the 3-bit stage load
* ============================================================================
* r2_taps.sp -- R2 tap error under the 3-bit stage load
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
.include mdac_load.sp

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
XOPA    vdda 0 ib_opa vref_in fb vtop opamp_a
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
* 3-bit stage load
* ----------------------------------------------------------------------------
* Phase 1 from 0.2 to 4.6 ns and phase 2 from 5.2 to 9.6 ns of each 10 ns cycle.
* Phase 1 is already closed at time zero, so that every comparator cap has a
* DC path for the operating point.
VP1     p1_src  0 pulse({vdd} 0 4.6n 100p 100p 5.5n 10n)
RP1     p1_src  p1  20
VP1B    p1b_src 0 pulse(0 {vdd} 4.6n 100p 100p 5.5n 10n)
RP1B    p1b_src p1b 20
VP2     p2_src  0 pulse(0 {vdd} 5.2n 100p 100p 4.3n 10n)
RP2     p2_src  p2  20
VP2B    p2b_src 0 pulse({vdd} 0 5.2n 100p 100p 4.3n 10n)
RP2B    p2b_src p2b 20

* Stage input, a new level at each cycle start from a seeded uniform draw
* (numpy default_rng(1), 0.5 to 1.5 V)
VIN     vin_src 0 pwl(
+ 0n 1.0118  9.9n 1.0118  10.1n 1.4505  19.9n 1.4505  20.1n 0.6442  29.9n 0.6442
+ 30.1n 1.4486  39.9n 1.4486  40.1n 0.8118  49.9n 0.8118  50.1n 0.9233  59.9n 0.9233
+ 60.1n 1.3277  69.9n 1.3277  70.1n 0.9092  79.9n 0.9092  80.1n 1.0496  89.9n 1.0496
+ 90.1n 0.5276  99.9n 0.5276  100.1n 1.2535  109.9n 1.2535  110.1n 1.0381  119.9n 1.0381
+ 120.1n 0.8297  129.9n 0.8297  130.1n 1.2884  139.9n 1.2884  140.1n 0.8032  149.9n 0.8032
+ 150.1n 0.9535  159.9n 0.9535  160.1n 0.6340  169.9n 0.6340  170.1n 0.9031  179.9n 0.9031
+ 180.1n 0.7035  189.9n 0.7035  190.1n 0.7623  199.9n 0.7623  200.1n 1.2504  209.9n 1.2504
+ 210.1n 0.7804  219.9n 0.7804  220.1n 0.9852  229.9n 0.9852  230.1n 1.4807  239.9n 1.4807
+ 240.1n 1.4617  249.9n 1.4617  250.1n 1.2248  259.9n 1.2248  260.1n 1.0412  269.9n 1.0412
+ 270.1n 0.7769  279.9n 0.7769  280.1n 0.6607  289.9n 0.6607  290.1n 1.4699  299.9n 1.4699
+ 300.1n 1.0161  309.9n 1.0161  310.1n 0.6159  319.9n 0.6159  320.1n 1.1235  329.9n 1.1235
+ 330.1n 1.2767  339.9n 1.2767  340.1n 1.1130  349.9n 1.1130  350.1n 1.4173  359.9n 1.4173
+ 360.1n 0.5396  369.9n 0.5396  370.1n 1.0286  379.9n 1.0286  380.1n 0.9593  389.9n 0.9593
+ 390.1n 0.5623  399.9n 0.5623  400.1n 1.1413  409.9n 1.1413  410.1n 1.3526  419.9n 1.3526
+ 420.1n 1.0929  429.9n 1.0929  430.1n 0.7601  439.9n 0.7601  440.1n 1.3399  449.9n 1.3399
+ 450.1n 1.0095  459.9n 1.0095  460.1n 1.0109  469.9n 1.0109  470.1n 1.2530  479.9n 1.2530
+ 480.1n 0.6479  489.9n 0.6479  490.1n 1.3196  499.9n 1.3196  500.1n 1.1833  509.9n 1.1833
+ 510.1n 1.2871  519.9n 1.2871  520.1n 0.6916  529.9n 0.6916  530.1n 1.3024  539.9n 1.3024
+ 540.1n 0.6913  549.9n 0.6913  550.1n 0.5816  559.9n 0.5816  560.1n 1.3552  569.9n 1.3552
+ 570.1n 1.3613  579.9n 1.3613  580.1n 1.3765  589.9n 1.3765  590.1n 0.9719
+ )
RIN     vin_src vin 50

XFLASH  vdda 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 vin p1 p1b p2 p2b flash3_load

* ----------------------------------------------------------------------------
* Tap error at the sampling instants
* ----------------------------------------------------------------------------
.control
save v(vl3_0) v(vl3_1) v(vl3_2) v(vl3_3) v(vl3_4) v(vl3_5)
tran 0.1n 600n

* The uniform grid puts each sampling instant (9.6 ns into the cycle) on a point.
linearize

* Cycles 40 to 59, after the taps and the loop have settled
let worst = vector(6)*0
let cycle = 40
while cycle < 60
  let index = 100*cycle + 96
  let error = abs(v(vl3_0)[index] - 0.625)
  if error > worst[0]
    let worst[0] = error
  end
  let error = abs(v(vl3_1)[index] - 0.75)
  if error > worst[1]
    let worst[1] = error
  end
  let error = abs(v(vl3_2)[index] - 0.875)
  if error > worst[2]
    let worst[2] = error
  end
  let error = abs(v(vl3_3)[index] - 1.125)
  if error > worst[3]
    let worst[3] = error
  end
  let error = abs(v(vl3_4)[index] - 1.25)
  if error > worst[4]
    let worst[4] = error
  end
  let error = abs(v(vl3_5)[index] - 1.375)
  if error > worst[5]
    let worst[5] = error
  end
  let cycle = cycle + 1
end

let vl3_0_error_mv = 1000*worst[0]
let vl3_1_error_mv = 1000*worst[1]
let vl3_2_error_mv = 1000*worst[2]
let vl3_3_error_mv = 1000*worst[3]
let vl3_4_error_mv = 1000*worst[4]
let vl3_5_error_mv = 1000*worst[5]
let error_mv = 1000*vecmax(worst)
print vl3_0_error_mv vl3_1_error_mv vl3_2_error_mv vl3_3_error_mv vl3_4_error_mv vl3_5_error_mv
print error_mv
.endc

.end
