* ============================================================================
* refbuf_core.sp -- replica and trimmed output follower
* ============================================================================
.subckt refbuf_core VDDA VSS VG VGR REP OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H

* ----------------------------------------------------------------------------
* Output follower
* ----------------------------------------------------------------------------
* One trim step is one 4 um finger at L 1.8 um, and code 128 holds 672 of them
* (2688 um at 4.2 mA). The long channel is for the trim law, not for gm. The
* step follows I/(gm + gmb) over W, so the range at slow and the code-0 step at
* fast pull against each other, and their ratio grows with inversion level and
* with the finger count. Kit DC sweeps of this array give 16.7 mV above mid code
* at slow, a code-0 step of 0.234 mV at fast, gm + gmb of 35.8 mS at fast and a
* gate at 2.79 V at slow. The 4840 um2 of gate put a thermometer carry near 0.13
* step (sigma).
* A T, B or H line low turns its cell on.

* base, always on, 544 steps
XMbase   DBASE  VG    OUT   VSS   sg13_hv_nmos w=2176u l=1.8u ng=544 as=414.6p ad=413.4p ps=2391u pd=2383u

* thermometer units, 16 steps each
XMu0     DU0    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu1     DU1    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu2     DU2    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu3     DU3    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu4     DU4    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu5     DU5    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu6     DU6    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu7     DU7    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu8     DU8    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu9     DU9    VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu10    DU10   VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu11    DU11   VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu12    DU12   VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu13    DU13   VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMu14    DU14   VG    OUT   VSS   sg13_hv_nmos w=64u l=1.8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* binary cells of 8, 4, 2 and 1 steps, then the half cell
XMb3     DB3    VG    OUT   VSS   sg13_hv_nmos w=32u l=1.8u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMb2     DB2    VG    OUT   VSS   sg13_hv_nmos w=16u l=1.8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMb1     DB1    VG    OUT   VSS   sg13_hv_nmos w=8u l=1.8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb0     DB0    VG    OUT   VSS   sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMh      DH     VG    OUT   VSS   sg13_hv_nmos w=2u l=1.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* One eighth of the follower at code 128 (84 of 672 fingers), at the same
* current density, so its gate-source voltage equals the follower's. Its gate
* VGR has a driver of its own, so the MDAC kick on the follower gate never
* reaches the loop.
XMrep    DREP   VGR   REP   VSS   sg13_hv_nmos w=336u l=1.8u ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u

* ----------------------------------------------------------------------------
* Drain switches to VDDA
* ----------------------------------------------------------------------------
* One eighth of the width of the follower cell they feed, for a drop of about
* 60 mV at every cell's current density. The base and replica switches are
* always on, so every follower sees the same drain voltage. The two smallest
* switches sit near minimum width, where their extra drop is worth a few
* percent of a step.
XSbase   DBASE  VSS   VDDA  VDDA  sg13_hv_pmos w=272u l=0.4u ng=68 as=52.88p ad=51.68p ps=306.4u pd=297.8u
XSrep    DREP   VSS   VDDA  VDDA  sg13_hv_pmos w=42u l=0.4u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
XSu0     DU0    T0    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu1     DU1    T1    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu2     DU2    T2    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu3     DU3    T3    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu4     DU4    T4    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu5     DU5    T5    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu6     DU6    T6    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu7     DU7    T7    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu8     DU8    T8    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu9     DU9    T9    VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu10    DU10   T10   VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu11    DU11   T11   VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu12    DU12   T12   VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu13    DU13   T13   VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSu14    DU14   T14   VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSb3     DB3    B3    VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSb2     DB2    B2    VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSb1     DB1    B1    VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb0     DB0    B0    VDDA  VDDA  sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSh      DH     H     VDDA  VDDA  sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* One finger at each end of the follower row and of the replica row, held off.
XMdum0   VSS    VSS   VSS   VSS   sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdum1   VSS    VSS   VSS   VSS   sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdum2   VSS    VSS   VSS   VSS   sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdum3   VSS    VSS   VSS   VSS   sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The gate and source buses run the length of the array, about 1.5 mm of
* paired Metal2 and Metal3 straps.
XCw_vg    VG    VSS cparasitic c=400f
XCw_out   OUT   VSS cparasitic c=600f
XCw_rep   REP   VSS cparasitic c=80f
XCw_vgr   VGR   VSS cparasitic c=50f
XCw_base  DBASE VSS cparasitic c=200f
XCw_drep  DREP  VSS cparasitic c=40f
XCw_du0   DU0    VSS cparasitic c=15f
XCw_du1   DU1    VSS cparasitic c=15f
XCw_du2   DU2    VSS cparasitic c=15f
XCw_du3   DU3    VSS cparasitic c=15f
XCw_du4   DU4    VSS cparasitic c=15f
XCw_du5   DU5    VSS cparasitic c=15f
XCw_du6   DU6    VSS cparasitic c=15f
XCw_du7   DU7    VSS cparasitic c=15f
XCw_du8   DU8    VSS cparasitic c=15f
XCw_du9   DU9    VSS cparasitic c=15f
XCw_du10  DU10   VSS cparasitic c=15f
XCw_du11  DU11   VSS cparasitic c=15f
XCw_du12  DU12   VSS cparasitic c=15f
XCw_du13  DU13   VSS cparasitic c=15f
XCw_du14  DU14   VSS cparasitic c=15f
.ends refbuf_core
