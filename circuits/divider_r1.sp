*-----------------------------------------------------------------------
* divider_r1.sp
* Op-amp A feedback divider, FB at 4/5
*-----------------------------------------------------------------------

.subckt divider_r1 VTOP FB VSS

* Unit strings
* 1.2 kOhm units of 2016 um2 for ratio matching, 0.25 mA at 1.5 V
XR1     N1   VSS  VSS  rppd w=21u l=96u
XR2     N2   N1   VSS  rppd w=21u l=96u
XR3     N3   N2   VSS  rppd w=21u l=96u
XR4     FB   N3   VSS  rppd w=21u l=96u
XR5     VTOP FB   VSS  rppd w=21u l=96u

* Wire loads
XCW1    FB   VSS  cparasitic c=30f
XCW2    VTOP VSS  cparasitic c=30f

.ends divider_r1
