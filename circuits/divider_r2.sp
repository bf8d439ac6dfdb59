*-----------------------------------------------------------------------
* divider_r2.sp
* Unbuffered 3-bit stage levels with tap decoupling
*-----------------------------------------------------------------------

.subckt divider_r2 VTOP VSS VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5

* Unit string
* 500 Ohm units, 0.25 mA at 1.5 V, sets the tap recovery time with the decoupling
XR1     T1    VSS   VSS  rppd w=8u l=15.2u
XR2     T2    T1    VSS  rppd w=8u l=15.2u
XR3     T3    T2    VSS  rppd w=8u l=15.2u
XR4     T4    T3    VSS  rppd w=8u l=15.2u
XR5     VL3_0 T4    VSS  rppd w=8u l=15.2u
XR6     VL3_1 VL3_0 VSS  rppd w=8u l=15.2u
XR7     VL3_2 VL3_1 VSS  rppd w=8u l=15.2u
XR8     T8    VL3_2 VSS  rppd w=8u l=15.2u
XR9     VL3_3 T8    VSS  rppd w=8u l=15.2u
XR10    VL3_4 VL3_3 VSS  rppd w=8u l=15.2u
XR11    VL3_5 VL3_4 VSS  rppd w=8u l=15.2u
XR12    VTOP  VL3_5 VSS  rppd w=8u l=15.2u

* Tap decoupling
* The six flash caps sample one input and land on the taps together at every
* phase 2. With 10 pF per tap the charge that flows on through the string moved
* VTOP by up to 0.5 mV at the sampling instants, and 50 pF per tap halves that.
XC0     VL3_0 VSS  cap_cmim w=182.6u l=182.6u
XC1     VL3_1 VSS  cap_cmim w=182.6u l=182.6u
XC2     VL3_2 VSS  cap_cmim w=182.6u l=182.6u
XC3     VL3_3 VSS  cap_cmim w=182.6u l=182.6u
XC4     VL3_4 VSS  cap_cmim w=182.6u l=182.6u
XC5     VL3_5 VSS  cap_cmim w=182.6u l=182.6u

* Wire loads
XCW1    VTOP  VSS  cparasitic c=50f
XCW2    VL3_0 VSS  cparasitic c=50f
XCW3    VL3_1 VSS  cparasitic c=50f
XCW4    VL3_2 VSS  cparasitic c=50f
XCW5    VL3_3 VSS  cparasitic c=50f
XCW6    VL3_4 VSS  cparasitic c=50f
XCW7    VL3_5 VSS  cparasitic c=50f

.ends divider_r2
