* ============================================================================
* cal_comparator.sp -- calibration comparator with input mux
* ============================================================================
.subckt cal_comparator VDDA VDDD VSS IB VBUFP VTGTP VBUFN VTGTN PRE SEL SWAP STB PD OUT

* ----------------------------------------------------------------------------
* Control decode at VDDA
* ----------------------------------------------------------------------------
* enables
XMN_pd      PDB   PD    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_pd      PDB   PD    VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_sel     SELB  SEL   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_sel     SELB  SEL   VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_swap    SWAPB SWAP  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_swap    SWAPB SWAP  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_stb     STBB  STB   VSS   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_stb     STBB  STB   VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buffer pair select, open in power-down
XMN_enpa    ENP   SEL   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_enpd    ENP   PD    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_enpa    enp_M SEL   VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_enpd    ENP   PD    enp_M VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_enpb    ENPB  ENP   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_enpb    ENPB  ENP   VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_enna    ENN   SELB  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_ennd    ENN   PD    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_enna    enn_M SELB  VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_ennd    ENN   PD    enn_M VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_ennb    ENNB  ENN   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_ennb    ENNB  ENN   VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* target to the positive input (swapped) or to the negative input
XMN_tgpa    TGTP  SWAPB VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_tgpb    TGTP  PRE   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tgpa    tgp_M SWAPB VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tgpb    TGTP  PRE   tgp_M VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtpb   TGTPB TGTP  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tgtpb   TGTPB TGTP  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_tgna    TGTN  SWAP  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_tgnb    TGTN  PRE   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tgna    tgn_M SWAP  VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tgnb    TGTN  PRE   tgn_M VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtnb   TGTNB TGTN  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tgtnb   TGTNB TGTN  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Input mux, precharge and swap
* ----------------------------------------------------------------------------
* Both stages keep the NMOS on down to 0.5 V and the PMOS up to 1.5 V. The NMOS
* are 4 um wide because at 2 um their channel noise made half of noise_mv.
XMN_bufp    VBUFP ENP   MBUF  VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bufp    VBUFP ENPB  MBUF  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtp    VTGTP ENP   MTGT  VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tgtp    VTGTP ENPB  MTGT  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_bufn    VBUFN ENN   MBUF  VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bufn    VBUFN ENNB  MBUF  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtn    VTGTN ENN   MTGT  VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tgtn    VTGTN ENNB  MTGT  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Dummy of half the width on the Vrefn target, gated by the complement. It
* takes back the channel charge that XMN_tgtn leaves on VRN when power-down
* opens the mux; at 0.5 V only the NMOS has a channel. VRN is a 2.1 kOhm tap
* that carries the Vrefn buffer's input pair. Without the dummy it dipped 15 mV
* at the edge and took 8 ns to return, which put Vrefp - Vrefn 0.8 mV high
* 10 ns later; with it VRN is back within 0.7 ns and the difference within
* 0.04 mV (finish bench at typ). VTOP and both buffer outputs are driven, so
* their switches need none.
XMN_tgtn_dm VTGTN ENNB  VTGTN VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge puts the buffer on both inputs
XMN_bpos    MBUF  TGTPB INP   VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bpos    MBUF  TGTP  INP   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tpos    MTGT  TGTP  INP   VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tpos    MTGT  TGTPB INP   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_bneg    MBUF  TGTNB INN   VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bneg    MBUF  TGTN  INN   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tneg    MTGT  TGTN  INN   VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_tneg    MTGT  TGTNB INN   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* parking in power-down, once both pairs are off: PARK = NOR(PDB, ENP, ENN)
* Parked on PD itself, the nodes were pulled low while the target switch was
* still closed, and VRN dipped 24 mV instead of 15 mV (finish bench at typ).
XMN_pka     PARK  PDB   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_pkp     PARK  ENP   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_pkn     PARK  ENN   VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_pka     pk_M1 PDB   VDDA  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_pkp     pk_M2 ENP   pk_M1 VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_pkn     PARK  ENN   pk_M2 VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_park_mbuf MBUF  PARK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_mtgt MTGT  PARK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_inp INP   PARK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_inn INN   PARK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* bias mirror, 10 uA in, 0.5 mA tail
* The tail was 1 mA until the calibration had to fit 15 mA with the k-locked
* bias. The pair carries a tenth of the input noise, so halving it costs
* little, and the loads double to keep the output common mode.
XMP_ibsw    IB    PD    BIASP VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* In power-down IB moves to a diode of its own, the same as XMP_diode, so that
* the bias block's sink keeps its drain near 2.2 V. Left without a load, the
* drain fell to VSS and pulled IBIAS, the gate line of every block's bias, down
* by 28 mV through the sink's gate capacitance; VTOP - VRN then moved by
* 0.8 mV for over 100 ns (finish bench at typ).
XMP_ibdump  IB    PDB   DUMP  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_dump    DUMP  DUMP  VDDA  VDDA  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_diode   BIASP BIASP VDDA  VDDA  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bpoff   BIASP PDB   VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tail    TAIL  BIASP VDDA  VDDA  sg13_hv_pmos w=200u l=1u ng=50 as=39.2p ad=38p ps=227.6u pd=219u

* input caps
* 0.5 pF on each gate bounds the noise that the switches leave there and takes
* the strobe kick that the preamp sends back. Without them the 4 um switches
* moved the trip point to 14 uV at fast, because more of each kick reached VRN.
XC_inp      INP   VSS   cap_cmim w=18.3u l=18.3u
XC_inn      INN   VSS   cap_cmim w=18.3u l=18.3u

* input pair
XMP_inp     PREN  INP   TAIL  TAIL  sg13_hv_pmos w=320u l=0.4u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u
XMP_inn     PREP  INN   TAIL  TAIL  sg13_hv_pmos w=320u l=0.4u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u

* loads and band limit
* 28.5 um of rppd (3.8 kOhm) lifts the output common mode to 0.95 V, which
* gives the StrongARM's NMOS inputs their drive. The cap is cut to match, so
* the bandwidth stays near 37 MHz at typ.
XR_loadp    PREP  VSS   VSS   rppd w=2u l=28.5u
XR_loadn    PREN  VSS   VSS   rppd w=2u l=28.5u
XC_band     PREP  PREN  cap_cmim w=12.2u l=12.2u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* strobe buffer, drives 48 um2 of switch gates and the resets
XMN_stbd    STBD  STBB  VSS   VSS   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_stbd    STBD  STBB  VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* The higher gate wins, so PREP pulls SA_ON down for INP above INN. Four
* instances per side average the kit's length draw, and 48 um2 per side keeps
* the latch near 0.2 mV sigma behind the preamp gain of 7.9 (30 samples).
XMN_sa_inp1 SA_DP PREN  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inp2 SA_DP PREN  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inp3 SA_DP PREN  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inp4 SA_DP PREN  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inn1 SA_DN PREP  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inn2 SA_DN PREP  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inn3 SA_DN PREP  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN_sa_inn4 SA_DN PREP  VSS   VSS   sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* strobe switches
* The switches sit in the drains, with no tail. The input drains start and end
* every decision at VSS, so the charge they kick onto the preamp nets back out
* and no decision leaves a residue for the next. 1 um long because at 0.45 um
* the kit's length draw alone gave 0.1 mV of offset.
XMN_sa_sp   SA_XP STBD  SA_DP VSS   sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
XMN_sa_sn   SA_XN STBD  SA_DN VSS   sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u

* cross-coupled pair
* 12 um by 1 um matched no better, and its slower decision left 21 uV instead of
* 7 uV of kick residue on the 0.5 V target at fast.
XMN_sa_xp   SA_OP SA_ON SA_XP VSS   sg13_hv_nmos w=8u l=0.8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMN_sa_xn   SA_ON SA_OP SA_XN VSS   sg13_hv_nmos w=8u l=0.8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMP_sa_xp   SA_OP SA_ON VDDA  VDDA  sg13_hv_pmos w=8u l=0.8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMP_sa_xn   SA_ON SA_OP VDDA  VDDA  sg13_hv_pmos w=8u l=0.8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* reset high while STB is low, every node back within 1.6 ns
XMP_rst_op  SA_OP STBD  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_rst_on  SA_ON STBD  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_rst_xp  SA_XP STBD  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_rst_xn  SA_XN STBD  VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* output inverters
* One minimum inverter on each StrongARM output, so both see exactly the same
* load whatever state the SR latch holds.
XMN_dp      DP    SA_ON VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_dp      DP    SA_ON VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_dn      DN    SA_OP VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_dn      DN    SA_OP VDDA  VDDA  sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NOR latch, Q cleared in power-down, PMOS stacks 6 um for equal inputs
XMN_qa      Q     DN    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qb      Q     QB    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qc      Q     PD    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_qa      q_M1  DN    VDDA  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qb      q_M2  QB    q_M1  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qc      Q     PD    q_M2  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN_qba     QB    DP    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qbb     QB    Q     VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_qba     qb_M  DP    VDDA  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qbb     QB    Q     qb_M  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* down-shifter on VDDD
* NMOS on both sides. The pull-up gate swings to VDDA and keeps 2 V of drive at
* slow, where a PMOS from VDDD had 1.08 V and took 6.5 ns to raise OUT.
XMN_out_hi  VDDD  Q     OUT   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_out_lo  OUT   QB    VSS   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_mbuf   MBUF  VSS cparasitic c=30f
XCw_mtgt   MTGT  VSS cparasitic c=30f
XCw_inp    INP   VSS cparasitic c=20f
XCw_inn    INN   VSS cparasitic c=20f
XCw_prep   PREP  VSS cparasitic c=20f
XCw_pren   PREN  VSS cparasitic c=20f
XCw_stbd   STBD  VSS cparasitic c=20f
XCw_saop   SA_OP VSS cparasitic c=5f
XCw_saon   SA_ON VSS cparasitic c=5f
XCw_out    OUT   VSS cparasitic c=50f

.ends cal_comparator
