* ============================================================================
* ea_vrefp.sp -- Vrefp error amplifier, NMOS-input five-transistor OTA
* ============================================================================
.subckt ea_vrefp VDDA VSS IB INP INN OUT

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* IB is a 20 uA input from the buffer's PMOS mirror, and the tail runs at 12 times that.
XMD     NT    NT    VSS   VSS   sg13_hv_nmos w=10u  l=1u ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
XMT     TAIL  NT    VSS   VSS   sg13_hv_nmos w=120u l=1u ng=12 as=25.8p  ad=22.8p  ps=145.2u pd=124.6u

* Cascode bias
* XMDC puts the pair drains near 1.2 V, which leaves 0.35 V of margin on the
* pair at fast and 0.4 V on the cascodes at slow.
XMDC    IB    IB    NT    VSS   sg13_hv_nmos w=2u   l=2u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 400 um2 each for 0.5 mV of pair offset (sigma, AVt 7 mV um)
XM1     N1    INP   TAIL  VSS   sg13_hv_nmos w=100u l=4u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u
XM2     N2    INN   TAIL  VSS   sg13_hv_nmos w=100u l=4u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u

* Cascodes hold the pair drains equal whatever the output level, for 60 dB of
* loop gain and a systematic offset of 0.25 mV or less.
XM1C    X     IB    N1    VSS   sg13_hv_nmos w=100u l=1u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u
XM2C    OUT   IB    N2    VSS   sg13_hv_nmos w=100u l=1u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* Strong inversion keeps the load's share of the offset low. At L 3 um the
* mirror pole fell near 40 MHz at fast and cost 6 degrees of loop phase.
XM3     X     X     VDDA  VDDA  sg13_hv_pmos w=46u  l=2u ng=5  as=10.12p ad=10.12p ps=57.4u  pd=57.4u
XM4     OUT   X     VDDA  VDDA  sg13_hv_pmos w=46u  l=2u ng=5  as=10.12p ad=10.12p ps=57.4u  pd=57.4u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_x    X     VSS cparasitic c=20f
XCw_tail TAIL  VSS cparasitic c=20f
.ends ea_vrefp
