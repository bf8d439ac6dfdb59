*-----------------------------------------------------------------------
* opamp_a.sp
* Two-stage Miller OTA for the VTOP loop
*-----------------------------------------------------------------------

.subckt opamp_a VDDA VSS IB INP INN OUT

* Bias
XMB     IB   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN    BN   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP    BP   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC    BN   BN   VSS  VSS  sg13_hv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC    BP   BP   VSS  VSS  sg13_hv_nmos w=30u l=1u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* Input stage
XM5     TAIL IB   VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1     P1   INN  TAIL TAIL sg13_hv_pmos w=600u l=5.4u ng=30 as=108.8p ad=102p ps=650.9u pd=610.2u
XM2     P2   INP  TAIL TAIL sg13_hv_pmos w=600u l=5.4u ng=30 as=108.8p ad=102p ps=650.9u pd=610.2u
XM1C    D1   BP   P1   P1   sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u
XM2C    X    BP   P2   P2   sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u
XM3C    D1   BN   N1   VSS  sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM4C    X    BN   N2   VSS  sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM3     N1   D1   VSS  VSS  sg13_hv_nmos w=30u l=26u ng=2 as=10.2p ad=5.1p ps=61.36u pd=30.68u
XM4     N2   D1   VSS  VSS  sg13_hv_nmos w=30u l=26u ng=2 as=10.2p ad=5.1p ps=61.36u pd=30.68u

* Output stage
XM6     OUT  X    VSS  VSS  sg13_hv_nmos w=400u l=1u ng=20 as=74.8p ad=68p ps=447.5u pd=406.8u
XM7     OUT  IB   VDDA VDDA sg13_hv_pmos w=480u l=2u ng=24 as=88.4p ad=81.6p ps=528.8u pd=488.2u

* Miller compensation
XRZ     OUT  CZ   VSS  rppd w=4u l=30u
XCC     CZ   X    cap_cmim w=81.6u l=81.6u

* Wire loads
XCW1    X    VSS  cparasitic c=20f
XCW2    OUT  VSS  cparasitic c=50f

.ends opamp_a
