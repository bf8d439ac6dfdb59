* ============================================================================
* opamp_a.sp -- two-stage Miller OTA for the VTOP loop
* ============================================================================
.subckt opamp_a VDDA VSS IB INP INN OUT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IB diode and unit copies, 10 uA each
XMB     IB   IB   VDDA VDDA sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMBN    BN   IB   VDDA VDDA sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMBP    BP   IB   VDDA VDDA sg13_hv_pmos w=4u   l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* IB filter
* M7 copies IB 120 times, so the noise of the diode and of the bias sink would
* reach VTOP above the loop's bandwidth. 5 pF to VDDA puts the gate pole at 0.6 MHz.
XCIB    IB   VDDA cap_cmim w=57.7u l=57.7u

* NMOS cascode gate
* L of 5 um sets BN at 1.05 to 1.17 V, so that M4 and M4C each keep 85 mV or
* more beyond saturation under X. Fast is the tight corner, with X at 0.63 V.
XMNC    BN   BN   VSS  VSS  sg13_hv_nmos w=4u   l=5u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* PMOS cascode gate
* Wide diode near threshold (BP 0.57 to 0.76 V) leaves the input pair 0.4 V of Vds
XMPC    BP   BP   VSS  VSS  sg13_hv_nmos w=30u  l=1u   ng=1  as=10.2p  ad=10.2p  ps=60.68u pd=60.68u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Tail, 2:1 from IB for 10 uA per side
XM5     TAIL IB   VDDA VDDA sg13_hv_pmos w=8u   l=2u   ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* Input pair
* 6480 um2 per device, in weak inversion at gm/ID 16. At half this area the
* chain bench gave 0.165 mV of sigma on VTOP - VRN, against 0.142 mV now.
XM1     P1   INN  TAIL TAIL sg13_hv_pmos w=1200u l=5.4u ng=60 as=214.2p ad=204p   ps=1284u  pd=1220u
XM2     P2   INP  TAIL TAIL sg13_hv_pmos w=1200u l=5.4u ng=60 as=214.2p ad=204p   ps=1284u  pd=1220u

* Cascodes, 40 um for a Vdsat of 0.10 to 0.16 V in the stack under X
XM1C    D1   BP   P1   P1   sg13_hv_pmos w=40u  l=1u   ng=2  as=13.6p  ad=6.8p   ps=81.36u pd=40.68u
XM2C    X    BP   P2   P2   sg13_hv_pmos w=40u  l=1u   ng=2  as=13.6p  ad=6.8p   ps=81.36u pd=40.68u
XM3C    D1   BN   N1   VSS  sg13_hv_nmos w=40u  l=1u   ng=2  as=13.6p  ad=6.8p   ps=81.36u pd=40.68u
XM4C    X    BN   N2   VSS  sg13_hv_nmos w=40u  l=1u   ng=2  as=13.6p  ad=6.8p   ps=81.36u pd=40.68u

* Mirror load
* Long for mismatch, 95 uV of input-referred sigma for the pair against 110 uV
* from the input pair. Wide for a Vdsat of 0.25 to 0.29 V. Its pole sits near the
* crossing at any practical size, and Rz and Cc are set with that doublet in the loop.
XM3     N1   D1   VSS  VSS  sg13_hv_nmos w=60u  l=26u  ng=4  as=15.3p  ad=10.2p  ps=92.04u pd=61.36u
XM4     N2   D1   VSS  VSS  sg13_hv_nmos w=60u  l=26u  ng=4  as=15.3p  ad=10.2p  ps=92.04u pd=61.36u

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* Source of 0.8 mA, of which R1, the VRN string and the lock's tap string take
* about 0.42 mA. R2 and the R3 level string hang on the level buffer.
XM7     OUT  IB   VDDA VDDA sg13_hv_pmos w=320u l=2u   ng=16 as=57.8p  ad=54.4p  ps=345.4u pd=325.4u

* Common source, 0.3 to 0.45 mA and gm 3.7 to 5.5 mS
XM6     OUT  X    VSS  VSS  sg13_hv_nmos w=400u l=1u   ng=20 as=74.8p  ad=68p    ps=447.5u pd=406.8u

* Miller compensation
* Cc of 20 pF and Rz of 2.9 kOhm put the zero near four times the crossing,
* which gives back most of the phase that the mirror doublet takes. The input
* pair's gate capacitance on the R1 tap adds a pole, and 15 pF left 59 degrees
* at fast. A larger Rz on a smaller Cc gives the same margin, but its own noise
* reaches VTOP.
XRZ     OUT  CZ   VSS  rppd w=4u l=45u
XCC     CZ   X    cap_cmim w=115.4u l=115.4u

* Wire loads
XCW1    X    VSS  cparasitic c=20f
XCW2    OUT  VSS  cparasitic c=50f

.ends opamp_a
