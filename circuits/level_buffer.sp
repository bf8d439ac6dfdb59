* ============================================================================
* level_buffer.sp -- unity buffer of VTOP for the loaded strings
* ============================================================================
.subckt level_buffer VDDA VSS IB INP INN OUT

* The comparator, CMFB and flash caps of the ADC draw a random charge from R2
* and the R3 level string every cycle. On VTOP it made the reference wander by
* 0.6 mV over a few hundred ns, since op-amp A corrects it only near 0.8 MHz,
* so those strings hang on this buffer and only its gate touches VTOP.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IB diode, its copy into the NMOS diode, 10 uA each
XMB     IB   IB   VDDA VDDA sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMBN    BN   IB   VDDA VDDA sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMN0    BN   BN   VSS  VSS  sg13_hv_nmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* Tail, 2:1 for 10 uA per side
XMT     TAIL BN   VSS  VSS  sg13_hv_nmos w=8u   l=2u   ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* NMOS pair near weak inversion, gm about 0.2 mS. Its offset moves only the
* comparator and 3-bit levels, which tolerate tens of mV.
XM1     D1   INP  TAIL VSS  sg13_hv_nmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=61.36u pd=40.68u
XM2     G    INN  TAIL VSS  sg13_hv_nmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=61.36u pd=40.68u

* PMOS mirror, wide for a low Vsg, so the gate can rise to 2.6 V at slow
XM3     D1   D1   VDDA VDDA sg13_hv_pmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=61.36u pd=40.68u
XM4     G    D1   VDDA VDDA sg13_hv_pmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=61.36u pd=40.68u

* Dominant pole on the follower gate, crossing near 2.5 MHz
XCC     G    VSS  cap_cmim w=81.6u l=81.6u

* ----------------------------------------------------------------------------
* Output follower
* ----------------------------------------------------------------------------
* Sources the 0.41 mA of R2 and the R3 level string, which also bias it. Wide
* for a gate near its threshold, 2.6 V at slow with 1.5 V of Vsb.
XMF     VDDA G    OUT  VSS  sg13_hv_nmos w=200u l=0.45u ng=20 as=37.4p ad=34p ps=223.7u pd=203.4u

* Wire loads
XCW1    G    VSS  cparasitic c=20f
XCW2    OUT  VSS  cparasitic c=50f

.ends level_buffer
