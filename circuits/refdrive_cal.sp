* ============================================================================
* refdrive_cal.sp -- calibration logic through d_cosim
* ============================================================================
.subckt refdrive_cal VDDD VSS CLK RST_N CMP
+ UNITP0 UNITP1 UNITP2 UNITP3 UNITP4 UNITP5 UNITP6 UNITP7 UNITP8 UNITP9
+ UNITP10 UNITP11 UNITP12 UNITP13 UNITP14 LOWP0 LOWP1 LOWP2 LOWP3 HALFP
+ UNITN0 UNITN1 UNITN2 UNITN3 UNITN4 UNITN5 UNITN6 UNITN7 UNITN8 UNITN9
+ UNITN10 UNITN11 UNITN12 UNITN13 UNITN14 LOWN0 LOWN1 LOWN2 LOWN3 HALFN
+ PRE SEL SWAP STB PD READY

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The shim maps the first node of each vector to its top bit, so both lists
* run from the top bit down. The model card refdrive_cal_logic is given by the
* bench, which knows where the library was built.
Ain [CMP RST_N CLK] [cmp_d rst_d clk_d] bridge_in
Alogic [cmp_d rst_d clk_d]
+ [ready_d pd_d stb_d swap_d sel_d pre_d halfn_d lown3_d lown2_d lown1_d lown0_d unitn14_d
+  unitn13_d unitn12_d unitn11_d unitn10_d unitn9_d unitn8_d unitn7_d unitn6_d unitn5_d unitn4_d unitn3_d unitn2_d
+  unitn1_d unitn0_d halfp_d lowp3_d lowp2_d lowp1_d lowp0_d unitp14_d unitp13_d unitp12_d unitp11_d unitp10_d
+  unitp9_d unitp8_d unitp7_d unitp6_d unitp5_d unitp4_d unitp3_d unitp2_d unitp1_d unitp0_d]
+ null refdrive_cal_logic
Aout [unitp0_d unitp1_d unitp2_d unitp3_d unitp4_d unitp5_d unitp6_d unitp7_d unitp8_d unitp9_d unitp10_d unitp11_d
+     unitp12_d unitp13_d unitp14_d lowp0_d lowp1_d lowp2_d lowp3_d halfp_d unitn0_d unitn1_d unitn2_d unitn3_d
+     unitn4_d unitn5_d unitn6_d unitn7_d unitn8_d unitn9_d unitn10_d unitn11_d unitn12_d unitn13_d unitn14_d lown0_d
+     lown1_d lown2_d lown3_d halfn_d pre_d sel_d swap_d stb_d pd_d ready_d]
+ [unitp0_a unitp1_a unitp2_a unitp3_a unitp4_a unitp5_a unitp6_a unitp7_a unitp8_a unitp9_a unitp10_a unitp11_a
+  unitp12_a unitp13_a unitp14_a lowp0_a lowp1_a lowp2_a lowp3_a halfp_a unitn0_a unitn1_a unitn2_a unitn3_a
+  unitn4_a unitn5_a unitn6_a unitn7_a unitn8_a unitn9_a unitn10_a unitn11_a unitn12_a unitn13_a unitn14_a lown0_a
+  lown1_a lown2_a lown3_a halfn_a pre_a sel_a swap_a stb_a pd_a ready_a] bridge_out

* The bridges switch in 50 ps. Every output then leaves through a kit buffer,
* so the level shifters see the drive and delay of real logic.
.model bridge_in  adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=50p fall_delay=50p
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
Xbuf_unitp0  UNITP0  unitp0_a VDDD VSS sg13g2_buf_1
Xbuf_unitp1  UNITP1  unitp1_a VDDD VSS sg13g2_buf_1
Xbuf_unitp2  UNITP2  unitp2_a VDDD VSS sg13g2_buf_1
Xbuf_unitp3  UNITP3  unitp3_a VDDD VSS sg13g2_buf_1
Xbuf_unitp4  UNITP4  unitp4_a VDDD VSS sg13g2_buf_1
Xbuf_unitp5  UNITP5  unitp5_a VDDD VSS sg13g2_buf_1
Xbuf_unitp6  UNITP6  unitp6_a VDDD VSS sg13g2_buf_1
Xbuf_unitp7  UNITP7  unitp7_a VDDD VSS sg13g2_buf_1
Xbuf_unitp8  UNITP8  unitp8_a VDDD VSS sg13g2_buf_1
Xbuf_unitp9  UNITP9  unitp9_a VDDD VSS sg13g2_buf_1
Xbuf_unitp10 UNITP10 unitp10_a VDDD VSS sg13g2_buf_1
Xbuf_unitp11 UNITP11 unitp11_a VDDD VSS sg13g2_buf_1
Xbuf_unitp12 UNITP12 unitp12_a VDDD VSS sg13g2_buf_1
Xbuf_unitp13 UNITP13 unitp13_a VDDD VSS sg13g2_buf_1
Xbuf_unitp14 UNITP14 unitp14_a VDDD VSS sg13g2_buf_1
Xbuf_lowp0   LOWP0   lowp0_a VDDD VSS sg13g2_buf_1
Xbuf_lowp1   LOWP1   lowp1_a VDDD VSS sg13g2_buf_1
Xbuf_lowp2   LOWP2   lowp2_a VDDD VSS sg13g2_buf_1
Xbuf_lowp3   LOWP3   lowp3_a VDDD VSS sg13g2_buf_1
Xbuf_halfp   HALFP   halfp_a VDDD VSS sg13g2_buf_1
Xbuf_unitn0  UNITN0  unitn0_a VDDD VSS sg13g2_buf_1
Xbuf_unitn1  UNITN1  unitn1_a VDDD VSS sg13g2_buf_1
Xbuf_unitn2  UNITN2  unitn2_a VDDD VSS sg13g2_buf_1
Xbuf_unitn3  UNITN3  unitn3_a VDDD VSS sg13g2_buf_1
Xbuf_unitn4  UNITN4  unitn4_a VDDD VSS sg13g2_buf_1
Xbuf_unitn5  UNITN5  unitn5_a VDDD VSS sg13g2_buf_1
Xbuf_unitn6  UNITN6  unitn6_a VDDD VSS sg13g2_buf_1
Xbuf_unitn7  UNITN7  unitn7_a VDDD VSS sg13g2_buf_1
Xbuf_unitn8  UNITN8  unitn8_a VDDD VSS sg13g2_buf_1
Xbuf_unitn9  UNITN9  unitn9_a VDDD VSS sg13g2_buf_1
Xbuf_unitn10 UNITN10 unitn10_a VDDD VSS sg13g2_buf_1
Xbuf_unitn11 UNITN11 unitn11_a VDDD VSS sg13g2_buf_1
Xbuf_unitn12 UNITN12 unitn12_a VDDD VSS sg13g2_buf_1
Xbuf_unitn13 UNITN13 unitn13_a VDDD VSS sg13g2_buf_1
Xbuf_unitn14 UNITN14 unitn14_a VDDD VSS sg13g2_buf_1
Xbuf_lown0   LOWN0   lown0_a VDDD VSS sg13g2_buf_1
Xbuf_lown1   LOWN1   lown1_a VDDD VSS sg13g2_buf_1
Xbuf_lown2   LOWN2   lown2_a VDDD VSS sg13g2_buf_1
Xbuf_lown3   LOWN3   lown3_a VDDD VSS sg13g2_buf_1
Xbuf_halfn   HALFN   halfn_a VDDD VSS sg13g2_buf_1
Xbuf_pre     PRE     pre_a VDDD VSS sg13g2_buf_1
Xbuf_sel     SEL     sel_a VDDD VSS sg13g2_buf_1
Xbuf_swap    SWAP    swap_a VDDD VSS sg13g2_buf_1
Xbuf_stb     STB     stb_a VDDD VSS sg13g2_buf_1
Xbuf_pd      PD      pd_a VDDD VSS sg13g2_buf_1
Xbuf_ready   READY   ready_a VDDD VSS sg13g2_buf_1
.ends refdrive_cal
