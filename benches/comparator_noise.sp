Calibration comparator input noise
* ============================================================================
* comparator_noise.sp -- calibration comparator preamp noise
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
.include ../circuits/cal_comparator.sp

* ----------------------------------------------------------------------------
* Supplies, bias current and reference input
* ----------------------------------------------------------------------------
VDDA    vdda 0       {vdd}
VDDD    vddd 0       {vddd}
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

* k-locked sink bias on VTOP, its outputs into the buffers' sink diodes
Xlock   vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
XNsp    isp isp 0 0 sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNsn    isn isn 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Error amplifier gates on VTOP and VRN, estimated, and the comparator input on VRN
XCEA    vtop 0 cap_cmim w=36.5u l=36.5u
XCWT    vtop 0 cparasitic c=100f
XCEAN   vrn  0 cap_cmim w=36.5u l=36.5u
XCCMPN  vrn  0 cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Buffer outputs
* ----------------------------------------------------------------------------
* Each buffer output stands as its level through 30 Ohm, about 1/(gm + gmb) of
* the output follower, with its 20 pF of decoupling. VBUFP is the noise input.
VBUFP   vbufp_src 0  dc 1.5 ac 1
RBUFP   vbufp_src vbufp 30
XCBUFP  vbufp 0 cap_cmim w=115.4u l=115.4u
VBUFN   vbufn_src 0  0.5
RBUFN   vbufn_src vbufn 30
XCBUFN  vbufn 0 cap_cmim w=115.4u l=115.4u

* Vrefn target through the VRN string's own resistance
VTGTN   vtgtn_src 0  0.5
RTGTN   vtgtn_src vtgtn 2.1k

* ----------------------------------------------------------------------------
* Comparator, preamp on, Vrefp pair selected, latch in reset
* ----------------------------------------------------------------------------
VLOW    low 0        0
RPD     low pd       1k
RPRE    low pre      1k
RSEL    low sel      1k
RSWAP   low swap     1k
RSTB    low stb      1k

XCMP    vdda vddd 0 ib_cmp vbufp vtop vbufn vtgtn pre sel swap stb pd cmp cal_comparator

* Logic input and wire, estimated
XCCMP   cmp 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Noise
* ----------------------------------------------------------------------------
* noise_mv is an estimate from .noise, since ngspice has no periodic noise
* analysis. The preamp runs continuously during a search, and the latch is left out.
.control
op
print v(vtop) v(xcmp.inp) v(xcmp.inn) v(xcmp.prep) v(xcmp.pren) i(vdda)

* Gain and bandwidth of the preamp from VBUFP
ac dec 20 10k 10g
let gain = abs(v(xcmp.prep) - v(xcmp.pren))
let gain_dc = gain[0]
let freq = real(frequency)
let corner_gain = 0.7071*gain_dc
let index = 0
let bandwidth = 0
while index < length(gain) - 1
  let next = index + 1
  if (gain[index] >= corner_gain) & (gain[next] < corner_gain) & (bandwidth = 0)
    let frac = (gain[index] - corner_gain)/(gain[index] - gain[next])
    let bandwidth = exp(ln(freq[index]) + frac*(ln(freq[next]) - ln(freq[index])))
  end
  let index = index + 1
end
let bandwidth_mhz = bandwidth/1e6
print gain_dc bandwidth_mhz

* Output noise over 10 kHz to 10 GHz, far past the preamp's pole, referred to
* the input by the low-frequency gain. Below 10 kHz the swapped search cancels
* the drift as it does the offset.
noise v(xcmp.prep, xcmp.pren) VBUFP dec 20 10k 10g 1
setplot noise2
let noise_mv = 1000*onoise_total/ac1.gain_dc
print noise_mv

* Share of the rppd loads
* ngspice's own per-device totals are wrong for some of the kit's compiled
* models, the rppd among them, so the loads' spectra are integrated here. The
* density of one load at 1 MHz should match sqrt(4kTR), 5.1 nV/sqrt(Hz) at typ.
setplot noise1
let last = length(frequency) - 1
let load = onoise_n.xcmp.xr_loadp.nr1^2 + onoise_n.xcmp.xr_loadn.nr1^2
let load_power = mean((load[1,last] + load[0,last-1])/2*(frequency[1,last] - frequency[0,last-1]))*last
let load_uv = 1e6*sqrt(load_power)/ac1.gain_dc
let load_density_nv = 1e9*onoise_n.xcmp.xr_loadp.nr1[40]
print load_uv load_density_nv
.endc

.end
