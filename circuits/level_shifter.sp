* ============================================================================
* level_shifter.sp -- VDDD to VDDA level shifter
* ============================================================================
.subckt level_shifter VDDD VDDA VSS IN OUT OUTB

* input complement
Xinv      INB IN VDDD VSS sg13g2_inv_1

* pull-downs
* Sized to overpower the latch PMOS with 0.25 V of overdrive at ss, -40 C and
* VDDD 1.08 V, about 20 uA/um there against under 10 uA for the PMOS.
XMN_set   XN IN  VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN_reset XP INB VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled latch
* Long and narrow so that the pull-downs win, and wide enough to charge the
* rising side in about 2 ns at ss.
XMP_set   XN XP VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP_reset XP XN VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverters
* Each drives a trim switch gate or a comparator control net with its wire.
XMN_out   OUT  XN VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_out   OUT  XN VDDA VDDA sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_outb  OUTB XP VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_outb  OUTB XP VDDA VDDA sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends level_shifter
