* ============================================================================
* refbuf_core.sp -- replica and trimmed output follower
* ============================================================================
.subckt refbuf_core VDDA VSS VG REP OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H

* ----------------------------------------------------------------------------
* Output follower
* ----------------------------------------------------------------------------
* One trim step is one 1.5 um finger at L 0.9 um, and code 128 holds 672 of
* them (1008 um at 4.0 mA for Vrefp, 5.2 mA for Vrefn). The step follows
* I/(gm + gmb) over W, so the range and the code-0 step pull against each
* other, and W/L of 1120 sets the inversion level where both hold at typ and
* fast (kit DC sweeps: 17.3 and 18.0 mV above mid code at typ, code-0 steps of
* 0.238 and 0.231 mV at fast). At L 1.8 um the same law held at slow as well,
* but the 16 pF of Cgs let the MDAC kick ring the gate by several mV at the
* sampling instant.
* A T, B or H line low turns its cell on.

* Each finger is one instance with m, as the extraction gives it. As one
* device of 544 fingers, the base drew 2.6 % more current per finger than the
* 84-finger replica at the Vrefn bias in the kit's model, worth 2.6 mV of
* systematic offset that the drawn core does not have.

* base, always on, 544 steps
XMbase   DBASE  VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=544

* thermometer units, 16 steps each
XMu0     DU0    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu1     DU1    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu2     DU2    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu3     DU3    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu4     DU4    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu5     DU5    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu6     DU6    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu7     DU7    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu8     DU8    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu9     DU9    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu10    DU10   VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu11    DU11   VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu12    DU12   VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu13    DU13   VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16
XMu14    DU14   VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=16

* binary cells of 8, 4, 2 and 1 steps, then the half cell
XMb3     DB3    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=8
XMb2     DB2    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=4
XMb1     DB1    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=2
XMb0     DB0    VG    OUT   VSS   sg13_hv_nmos w=1.5u l=0.9u ng=1 as=0.51p ad=0.51p ps=3.732u pd=3.732u
XMh      DH     VG    OUT   VSS   sg13_hv_nmos w=0.75u l=0.9u ng=1 as=0.255p ad=0.255p ps=2.012u pd=2.012u

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* One eighth of the follower at code 128 (84 of 672 fingers) on the same gate,
* at the same current density, so its gate-source voltage equals the follower's.
XMrep    DREP   VG    REP   VSS   sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u m=84

* ----------------------------------------------------------------------------
* Drain switches to VDDA
* ----------------------------------------------------------------------------
* Sized to the current of the cell they feed, for a drop of about 60 mV at
* every cell's current density. The base and replica switches are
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
* Two fingers at each end of every one of the eight rows, held off.
XMdum0   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum1   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum2   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum3   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum4   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum5   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum6   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum7   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum8   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum9   VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum10  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum11  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum12  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum13  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum14  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
XMdum15  VSS    VSS   VSS   VSS   sg13_hv_nmos w=3u l=0.9u ng=2 as=1.02p ad=0.57p ps=7.465u pd=3.767u
.ends refbuf_core
