* ============================================================================
* ea_vrefn.sp -- PMOS-input folded cascode for the Vrefn loop
* ============================================================================
.subckt ea_vrefn VDDA VSS IB INP INN OUT

* IB is the gate line of the 10 uA PMOS diode in refbuf_n, so every PMOS on it
* is a whole number of that 4 um by 2 um unit.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The fold sinks mirror a reference that sits under its own cascode, so its
* drain follows the fold nodes and the branch currents need no gds correction.
XMbn1   BN1   IB    VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcr    BN1   BN2   FR    VSS   sg13_hv_nmos w=20u   l=1u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMnr    FR    BN1   VSS   VSS   sg13_hv_nmos w=20u   l=4u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cascode gate
* Mcb runs at the density of the cascodes, and the triode device under it
* sets the fold nodes near 0.37 V at slow (kit DC sweep, 0.37/0.40/0.44 V at
* slow/typ/fast).
XMbn2   BN2   IB    VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcb    BN2   BN2   FB2   VSS   sg13_hv_nmos w=20u   l=1u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMnb    FB2   BN2   VSS   VSS   sg13_hv_nmos w=2.4u  l=4u   ng=1   as=0.816p ad=0.816p ps=5.48u pd=5.48u

* PMOS cascode gate
* Narrow diode for a flat 1.65 V below VDDA at every corner (kit DC sweep).
XMnp    BP2   BN1   VSS   VSS   sg13_hv_nmos w=20u   l=4u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMbp2   BP2   BP2   VDDA  VDDA  sg13_hv_pmos w=3u    l=4u   ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* tail, 120 uA
XMt     TAIL  IB    VDDA  VDDA  sg13_hv_pmos w=48u   l=2u   ng=12  as=10.32p ad=9.12p ps=61.16u pd=52.56u

* 200 um2 each, gm 0.80 mS at 60 uA at slow (kit DC sweep). The pair's share
* of the offset is 0.8 mV (sigma, kit mismatch samples), not the 0.45 mV of its
* area, because the kit's 3 nm length mismatch moves Vth by 0.4 mV at L 1 um.
* A pair of 300 um by 1.5 um cost 6 degrees of loop phase margin.
XM1     F1    INP   TAIL  TAIL  sg13_hv_pmos w=200u  l=1u   ng=20  as=41p ad=38p ps=228.2u pd=207.6u
XM2     F2    INN   TAIL  TAIL  sg13_hv_pmos w=200u  l=1u   ng=20  as=41p ad=38p ps=228.2u pd=207.6u

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* fold sinks, 90 uA
* Vdsat 0.19 V at slow leaves room under the output near 0.69 V. Their gm
* equals the pair's, so 720 um2 each holds their share to 0.4 mV.
XMn1    F1    BN1   VSS   VSS   sg13_hv_nmos w=180u  l=4u   ng=18  as=37.2p ad=34.2p ps=207.4u pd=186.8u
XMn2    F2    BN1   VSS   VSS   sg13_hv_nmos w=180u  l=4u   ng=18  as=37.2p ad=34.2p ps=207.4u pd=186.8u

* NMOS cascodes, 30 uA, Vdsat 0.12 V at slow
XMc1    X1    BN2   F1    VSS   sg13_hv_nmos w=60u   l=1u   ng=6   as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMc2    OUT   BN2   F2    VSS   sg13_hv_nmos w=60u   l=1u   ng=6   as=14.4p ad=11.4p ps=82.88u pd=62.28u

* PMOS mirror
* W/L of 4 keeps its gm near an eighth of the pair's, for an offset share
* of 0.3 mV. The short gate holds the mirror pole above 100 MHz. At 16 um by
* 4 um it cost 9 degrees of loop phase margin.
XMp1    P1    X1    VDDA  VDDA  sg13_hv_pmos w=6u    l=1.5u ng=1   as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp2    P2    X1    VDDA  VDDA  sg13_hv_pmos w=6u    l=1.5u ng=1   as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpc1   X1    BP2   P1    P1    sg13_hv_pmos w=40u   l=1u   ng=4   as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMpc2   OUT   BP2   P2    P2    sg13_hv_pmos w=40u   l=1u   ng=4   as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_tail  TAIL  VSS cparasitic c=20f
XCw_f1    F1    VSS cparasitic c=20f
XCw_f2    F2    VSS cparasitic c=20f
XCw_x1    X1    VSS cparasitic c=15f
XCw_out   OUT   VSS cparasitic c=20f
.ends ea_vrefn
