* ============================================================================
* refbuf_p.sp -- Vrefp buffer with replica loop
* ============================================================================
.subckt refbuf_p VDDA VSS IB NB VIN FB REP OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* W/L of 20 keeps the gate driver's current source near weak inversion, so it
* holds its current with the 0.43 V that the slow corner leaves above VG.
XMB     IB    IB    VDDA  VDDA  sg13_hv_pmos w=20u   l=1u ng=4   as=5.3p    ad=3.8p    ps=32.12u pd=21.52u

* error amplifier bias
XMBE    IBEA  IB    VDDA  VDDA  sg13_hv_pmos w=40u   l=1u ng=8   as=9.1p    ad=7.6p    ps=53.64u pd=43.04u

* Sink diode, one finger of the sink unit on the k-locked current into NB, so
* that the follower runs at 80 times it. The sinks sit at a higher Vds than
* the diode, which adds about 4 %.
XMNB    NB    NB    VSS   VSS   sg13_hv_nmos w=20u   l=4u ng=1   as=6.8p    ad=6.8p    ps=40.68u pd=40.68u

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* VTOP through a low-pass, so that the error amplifier's input pair does not
* push its kickback into op-amp A
XRIN    VIN   VINF  VSS   rppd w=2u l=7u
XCIN    VINF  VSS   cap_cmim w=81.6u l=81.6u
XEA     VDDA VSS IBEA VINF FB EAOUT ea_vrefp

* Compensation, 2.5 pF with 490 Ohm
* The zero near 130 MHz offsets part of the mirror pole. A resistor above about
* 1 kOhm leaves the loop gain flat near unity, and the trim steps then ring.
XRZ     EAOUT CZ    VSS   rppd w=2u l=3.5u
XCC     CZ    VSS   cap_cmim w=40.8u l=40.8u

* 10 pF straight on EAOUT. Through the driver's Cgs each MDAC kick moves
* EAOUT, and with only the 490 Ohm branch there the driver's output turned
* inductive and the follower gate rang for several ns.
XCE     EAOUT VSS   cap_cmim w=81.6u l=81.6u

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------
* PMOS follower with its n-well on VG, 1.25 mA. The gate has no capacitor of its
* own, so that the Cgs charge of each kick returns within the phase. In trial
* runs with a 1.2 um follower, a gate cap of 5 to 80 pF left 0.7 to 2.4 mV at
* the sampling instant.
* The driver current sets how fast the gate comes back.
XMDRV   VSS   EAOUT VG    VG    sg13_hv_pmos w=1000u l=0.4u ng=100 as=193p  ad=190p    ps=1059u  pd=1038u
XMSRC   VG    IB    VDDA  VDDA  sg13_hv_pmos w=2500u l=1u ng=500 as=476.5p  ad=475p    ps=2703u  pd=2692u

* ----------------------------------------------------------------------------
* Replica and output follower
* ----------------------------------------------------------------------------
XCORE   VDDA VSS VG REP OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H refbuf_core

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* Both sinks are repeats of one 10-finger unit (20 um by 4 um fingers at 52.5 uA).
* The unit's 800 um2 and long channel hold the 8:1 ratio to about 0.15 % (sigma),
* worth 0.15 mV at the output, counting the kit's length mismatch per instance.
XMSR    REP   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO0   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO1   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO2   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO3   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO4   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO5   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO6   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u
XMSO7   OUT   NB    VSS   VSS   sg13_hv_nmos w=200u  l=4u ng=10  as=44p     ad=38p     ps=244.4u pd=203.8u

* ----------------------------------------------------------------------------
* Output capacitor
* ----------------------------------------------------------------------------
* 20 pF at the kit's 1.5 fF/um2
XCOUT   OUT   VSS   cap_cmim w=115.4u l=115.4u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_vg    VG    VSS cparasitic c=100f
XCw_ea    EAOUT VSS cparasitic c=30f
XCw_fb    FB    VSS cparasitic c=30f
XCw_nb    NB    VSS cparasitic c=50f
XCw_ib    IB    VSS cparasitic c=50f
XCw_out   OUT   VSS cparasitic c=100f
.ends refbuf_p
