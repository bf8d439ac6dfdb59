* ============================================================================
* refbuf_n.sp -- Vrefn buffer around the shared replica core
* ============================================================================
.subckt refbuf_n VDDA VSS IB BS VIN FB REP OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* PMOS diode on the bias block's 10 uA sink
XMB     IB    IB    VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Sink diode
* Two fingers of the sink unit on the k-locked current into BS, so that the
* follower runs at 80 times it, as in the Vrefp buffer.
XMsd    BS    BS    VSS   VSS   sg13_hv_nmos w=20u   l=2u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Error amplifier bias, a 10 uA diode fed from the k-locked sink line. The
* amplifier's currents then fall with temperature as the lock's do, which holds
* the pair's I/gm nearly flat. On the fixed IBIAS copy, the pair's length draw
* over a gm that fell with heat moved the trimmed output by 0.064 mV per sigma
* of each device from -40 to 85 C (0.009 mV on the lock), and the fold sinks
* and the mirror 0.05 mV more between them (kit sensitivity runs at typ).
* The gate driver's source stays on IB.
XMNE    IBE   BS    VSS   VSS   sg13_hv_nmos w=3.5u  l=2u   ng=1   as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMBE    IBE   IBE   VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* FB on the inverting input: a higher EAOUT lifts VG and REP.
XEA     VDDA  VSS   IBE   VIN   FB    EAOUT ea_vrefn

* dominant pole, 3.3 pF and 10 pF
* The second capacitor holds EAOUT against the kick that the driver's Cgs
* brings back from the follower gate. At 5 pF the Vrefn residue at the fast
* corner was a fifth larger once the k-locked bias had lowered the follower
* current there.
XCc     EAOUT VSS   cap_cmim w=46.9u l=46.9u
XCe     EAOUT VSS   cap_cmim w=81.6u l=81.6u

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------
* PMOS follower with its n-well on VG
* 1000 um at L 0.4 gives gm 11.7 mS at 1 mA and a gate 0.85 V below VG at slow
* (kit DC sweep). With the well on VDDA the EA output would have to sit near
* 0.15 V.
XMdrv   VSS   EAOUT VG    VG    sg13_hv_pmos w=1000u l=0.4u ng=100 as=193p ad=190p ps=1059u pd=1038u

* source, 150 units for 1.5 mA
* The gate has no capacitor of its own, so that the Cgs charge of each kick
* returns within the phase. Under the k-locked bias the follower runs at about
* 3.5 mA at the fast corner, and there the gate's undershoot after each kick
* set the Vrefn residue: 1.5 mA halved it against 1 mA (short load runs).
XMdb    VG    IB    VDDA  VDDA  sg13_hv_pmos w=600u  l=2u   ng=150 as=115.2p ad=114p ps=665.6u pd=657u

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
Xcore   VDDA  VSS   VG    REP   OUT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H refbuf_core

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* One unit of 10 um by 2 um fingers, 20 on REP and 160 on OUT for exactly 8:1.
* 400 um2 on REP gives a ratio sigma of 0.24 %, and the Vdsat is 0.26 V at slow
* (kit DC sweep at 0.5 V of drain).
XMsr    REP   BS    VSS   VSS   sg13_hv_nmos w=200u  l=2u   ng=20  as=41p ad=38p ps=228.2u pd=207.6u
XMso    OUT   BS    VSS   VSS   sg13_hv_nmos w=1600u l=2u   ng=160 as=307p ad=304p ps=1681u pd=1661u

* ----------------------------------------------------------------------------
* Output decoupling
* ----------------------------------------------------------------------------
* 20 pF at 1.5 fF/um2
XCout0  OUT   VSS   cap_cmim w=81.6u l=81.6u
XCout1  OUT   VSS   cap_cmim w=81.6u l=81.6u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_ib    IB    VSS cparasitic c=30f
XCw_ibe   IBE   VSS cparasitic c=30f
XCw_bs    BS    VSS cparasitic c=150f
XCw_eaout EAOUT VSS cparasitic c=50f
XCw_vg    VG    VSS cparasitic c=100f
XCw_fb    FB    VSS cparasitic c=40f
XCw_vin   VIN   VSS cparasitic c=40f
.ends refbuf_n
