*-----------------------------------------------------------------------
* divider_r3.sp
* Comparator, common-mode and Vrefn target levels
*-----------------------------------------------------------------------

.subckt divider_r3 VTOP VTOPL VSS VC1P VCM VC1N VRN

* Level string
* Its top is VTOPL, the level buffer's copy of VTOP, so that the tap charge
* never reaches VTOP and VRN.
* 800 Ohm units of 2054 um2 for ratio matching, 0.16 mA at 1.5 V
XR1     L1   VSS  VSS  rppd w=26u l=79u
XR2     L2   L1   VSS  rppd w=26u l=79u
XR3     L3   L2   VSS  rppd w=26u l=79u
XR4     L4   L3   VSS  rppd w=26u l=79u
XR5     L5   L4   VSS  rppd w=26u l=79u
XR6     L6   L5   VSS  rppd w=26u l=79u
XR7     VC1N L6   VSS  rppd w=26u l=79u
XR8     VCM  VC1N VSS  rppd w=26u l=79u
XR9     VC1P VCM  VSS  rppd w=26u l=79u
XR10    L10  VC1P VSS  rppd w=26u l=79u
XR11    L11  L10  VSS  rppd w=26u l=79u
XR12    VTOPL L11  VSS  rppd w=26u l=79u

* VRN string
* Kept free of the comparator and CMFB loads so that their kicks never shift the
* Vrefn target. It uses the level string's unit, so both strings share one
* common-centroid array, and twelve units halve the ratio sigma of a three-unit string.
XN1     M1   VSS  VSS  rppd w=26u l=79u
XN2     M2   M1   VSS  rppd w=26u l=79u
XN3     M3   M2   VSS  rppd w=26u l=79u
XN4     VRN  M3   VSS  rppd w=26u l=79u
XN5     M5   VRN  VSS  rppd w=26u l=79u
XN6     M6   M5   VSS  rppd w=26u l=79u
XN7     M7   M6   VSS  rppd w=26u l=79u
XN8     M8   M7   VSS  rppd w=26u l=79u
XN9     M9   M8   VSS  rppd w=26u l=79u
XN10    M10  M9   VSS  rppd w=26u l=79u
XN11    M11  M10  VSS  rppd w=26u l=79u
XN12    VTOP M11  VSS  rppd w=26u l=79u

* Tap decoupling
* Nine stages of comparator and CMFB caps land on these taps at every phase 2.
* Without decoupling the taps jumped by 60 to 150 mV. 20 pF each keeps the
* charge that reaches VTOPL smaller than the flash load's on R2.
XCT1    VC1P VSS  cap_cmim w=115.4u l=115.4u
XCT2    VCM  VSS  cap_cmim w=115.4u l=115.4u
XCT3    VC1N VSS  cap_cmim w=115.4u l=115.4u

* Wire loads
XCW1    VTOPL VSS cparasitic c=50f
XCW2    VC1P VSS  cparasitic c=30f
XCW3    VCM  VSS  cparasitic c=30f
XCW4    VC1N VSS  cparasitic c=30f
XCW5    VRN  VSS  cparasitic c=30f

.ends divider_r3
