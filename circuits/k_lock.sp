* ============================================================================
* k_lock.sp -- follower sink bias that holds I/(gm + gmb) flat
* ============================================================================
.subckt k_lock VDDA VSS IB VTOP GOUT GATE NOUT NGATE ISP ISN

* Each loop leaves the block between its amplifier's output and the gates that
* it drives (GOUT to GATE, NOUT to NGATE), so that a loop bench can open it.
* In the analog top both are wires.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IB diode, one 10 uA copy into the NMOS gate line of the tails
XMB     IB    IB    VDDA  VDDA  sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMBN    BN    IB    VDDA  VDDA  sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNB    BN    BN    VSS   VSS   sg13_hv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------------
* Reference string
* ----------------------------------------------------------------------------
* 20 units of 5.2 kOhm, 14 uA from VTOP. VTOP - VT2 is VTOP/20 = 75 mV, the
* pair difference at which the kit DC sweep of make lock_sweep puts I/(gm + gmb)
* of a follower at this density with its source at VTOP near 108 mV at every
* corner and temperature, and the Vrefn follower near 105 mV.
XRS1    S1    VSS   VSS   rppd w=2u l=40u
XRS2    S2    S1    VSS   rppd w=2u l=40u
XRS3    S3    S2    VSS   rppd w=2u l=40u
XRS4    S4    S3    VSS   rppd w=2u l=40u
XRS5    S5    S4    VSS   rppd w=2u l=40u
XRS6    S6    S5    VSS   rppd w=2u l=40u
XRS7    S7    S6    VSS   rppd w=2u l=40u
XRS8    S8    S7    VSS   rppd w=2u l=40u
XRS9    S9    S8    VSS   rppd w=2u l=40u
XRS10   S10   S9    VSS   rppd w=2u l=40u
XRS11   S11   S10   VSS   rppd w=2u l=40u
XRS12   S12   S11   VSS   rppd w=2u l=40u
XRS13   S13   S12   VSS   rppd w=2u l=40u
XRS14   S14   S13   VSS   rppd w=2u l=40u
XRS15   S15   S14   VSS   rppd w=2u l=40u
XRS16   S16   S15   VSS   rppd w=2u l=40u
XRS17   S17   S16   VSS   rppd w=2u l=40u
XRS18   S18   S17   VSS   rppd w=2u l=40u
XRS19   VT2   S18   VSS   rppd w=2u l=40u
XRS20   VTOP  VT2   VSS   rppd w=2u l=40u

* ----------------------------------------------------------------------------
* Follower pair
* ----------------------------------------------------------------------------
* Fingers of the output follower (1.5 um by 0.9 um), 18 and 36 of them, each on
* three sink fingers. Their geometric mean density is that of the Vrefn
* follower at code 128 on its 80 sink fingers, so the source difference is
* k ln 2 at the mid-code density. 24 um2 and 49 um2 give the difference a sigma
* of about 1.7 mV (2.3 % of the trim weight), which does not drift.
XMPA    VDDA  GATE  SA    VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=18
XMPB    VDDA  GATE  SB    VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=36

* Sinks, fingers of the buffers' sink unit (20 um by 4 um)
XMSA    SA    NGATE VSS   VSS   sg13_hv_nmos w=60u  l=4u   ng=3  as=14.4p ad=14.4p ps=81.44u pd=81.44u
XMSB    SB    NGATE VSS   VSS   sg13_hv_nmos w=60u  l=4u   ng=3  as=14.4p ad=14.4p ps=81.44u pd=81.44u

* ----------------------------------------------------------------------------
* Gate loop
* ----------------------------------------------------------------------------
* Five-transistor OTA that holds SB at VTOP, so the pair sees the follower's
* source-bulk voltage. Its offset moves both sources alike and drops out of
* the difference.
XMG1    G1    VTOP  GT    VSS   sg13_hv_nmos w=10u  l=2u   ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMG2    GOUT  SB    GT    VSS   sg13_hv_nmos w=10u  l=2u   ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMG3    G1    G1    VDDA  VDDA  sg13_hv_pmos w=10u  l=2u   ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMG4    GOUT  G1    VDDA  VDDA  sg13_hv_pmos w=10u  l=2u   ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMGT    GT    BN    VSS   VSS   sg13_hv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* 2 pF on the gate sets the loop near 8 MHz
XCG     GOUT  VSS   cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Current loop
* ----------------------------------------------------------------------------
* Two PMOS pairs on one load compare SA - SB with VTOP - VT2. Both pairs sit at
* the same differential input when the loop has settled, so their nonlinearity
* cancels. PMOS inputs stay on when a large current pulls SA and SB low, where
* an NMOS pair would turn off and leave the loop stuck at full current.
* 400 um2 each for 0.23 mV of offset per device (sigma), 0.6 % of the 75 mV.
XMD1    Y     SA    T1    T1    sg13_hv_pmos w=40u  l=10u  ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMD2    X     SB    T1    T1    sg13_hv_pmos w=40u  l=10u  ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMD3    Y     VTOP  T2    T2    sg13_hv_pmos w=40u  l=10u  ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMD4    X     VT2   T2    T2    sg13_hv_pmos w=40u  l=10u  ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMT1    T1    IB    VDDA  VDDA  sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT2    T2    IB    VDDA  VDDA  sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Mirror load
XML1    X     X     VSS   VSS   sg13_hv_nmos w=10u  l=10u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XML2    Y     X     VSS   VSS   sg13_hv_nmos w=10u  l=10u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* Second stage, 20 uA at the load's density, so that Y settles at the level of
* X and the first stage adds no systematic offset
XML3    NOUT  Y     VSS   VSS   sg13_hv_nmos w=20u  l=10u  ng=2  as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XML4    NOUT  IB    VDDA  VDDA  sg13_hv_pmos w=8u   l=2u   ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Miller compensation, 2 pF with 10 kOhm
XRZ     Y     CZ    VSS   rppd w=2u l=77u
XCC     CZ    NOUT  cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* One sink finger into a PMOS diode, copied to each buffer's sink diode. The
* Vrefn follower runs at 80 fingers' current, as the pair's density asks. The
* Vrefp copy is 15 % smaller: that follower's k sits near 102 mV, where its
* range keeps 6 % of margin, and the current it saves pays for the Vrefn gate
* driver.
XMO     PD    NGATE VSS   VSS   sg13_hv_nmos w=20u  l=4u   ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMPD    PD    PD    VDDA  VDDA  sg13_hv_pmos w=40u  l=2u   ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMPP    ISP   PD    VDDA  VDDA  sg13_hv_pmos w=34u  l=2u   ng=4  as=9.01p ad=6.46p ps=53.12u pd=35.52u
XMPN    ISN   PD    VDDA  VDDA  sg13_hv_pmos w=40u  l=2u   ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u

* PD filter against the noise of the loop
XCPD    PD    VDDA  cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_gout  GOUT  VSS cparasitic c=20f
XCw_gate  GATE  VSS cparasitic c=20f
XCw_nout  NOUT  VSS cparasitic c=20f
XCw_ngate NGATE VSS cparasitic c=50f
XCw_pd    PD    VSS cparasitic c=30f
XCw_sa    SA    VSS cparasitic c=20f
XCw_sb    SB    VSS cparasitic c=20f
XCw_isp   ISP   VSS cparasitic c=100f
XCw_isn   ISN   VSS cparasitic c=100f
.ends k_lock
