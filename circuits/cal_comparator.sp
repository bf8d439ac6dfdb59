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
* Both stages keep the NMOS on down to 0.5 V and the PMOS up to 1.5 V, 1 to 2 kOhm each.
XMN_bufp    VBUFP ENP   MBUF  VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_bufp    VBUFP ENPB  MBUF  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtp    VTGTP ENP   MTGT  VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_tgtp    VTGTP ENPB  MTGT  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_bufn    VBUFN ENN   MBUF  VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_bufn    VBUFN ENNB  MBUF  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tgtn    VTGTN ENN   MTGT  VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_tgtn    VTGTN ENNB  MTGT  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* precharge puts the buffer on both inputs
XMN_bpos    MBUF  TGTPB INP   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_bpos    MBUF  TGTP  INP   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tpos    MTGT  TGTP  INP   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_tpos    MTGT  TGTPB INP   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_bneg    MBUF  TGTNB INN   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_bneg    MBUF  TGTN  INN   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_tneg    MTGT  TGTN  INN   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_tneg    MTGT  TGTNB INN   VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* parking in power-down
XMN_park_mbuf MBUF  PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_mtgt MTGT  PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_inp INP   PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_park_inn INN   PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* bias mirror, 10 uA in, 1 mA tail
XMP_ibsw    IB    PD    BIASP VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_diode   BIASP BIASP VDDA  VDDA  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_bpoff   BIASP PDB   VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_tail    TAIL  BIASP VDDA  VDDA  sg13_hv_pmos w=400u l=1u ng=100 as=77.2p ad=76p ps=446.6u pd=438u

* input pair
XMP_inp     PREN  INP   TAIL  TAIL  sg13_hv_pmos w=320u l=0.4u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u
XMP_inn     PREP  INN   TAIL  TAIL  sg13_hv_pmos w=320u l=0.4u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u

* loads and band limit
XR_loadp    PREP  VSS   VSS   rppd w=2u l=12u
XR_loadn    PREN  VSS   VSS   rppd w=2u l=12u
XC_band     PREP  PREN  cap_cmim w=21u l=21u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMP_sa_tail SA_S  STBB  VDDA  VDDA  sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The lower gate wins, so PREN drives the side that rises for INP above INN.
XMP_sa_inp  SA_XP PREN  SA_S  SA_S  sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP_sa_inn  SA_XN PREP  SA_S  SA_S  sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP_sa_xp   SA_OP SA_ON SA_XP VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_sa_xn   SA_ON SA_OP SA_XN VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_sa_xp   SA_OP SA_ON VSS   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_sa_xn   SA_ON SA_OP VSS   VSS   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset low while STB is low
XMN_rst_op  SA_OP STBB  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_rst_on  SA_ON STBB  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_rst_xp  SA_XP STBB  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_rst_xn  SA_XN STBB  VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
XMN_qa      Q     SA_ON VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qb      Q     QB    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qc      Q     PD    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_qa      q_M1  SA_ON VDDA  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qb      q_M2  QB    q_M1  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qc      Q     PD    q_M2  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN_qba     QB    SA_OP VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_qbb     QB    Q     VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_qba     qb_M  SA_OP VDDA  VDDA  sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP_qbb     QB    Q     qb_M  VDDA  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* down-shifter on VDDD
XMN_out     OUT   QB    VSS   VSS   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_out     OUT   QB    VDDD  VDDD  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw_mbuf   MBUF  VSS cparasitic c=30f
XCw_mtgt   MTGT  VSS cparasitic c=30f
XCw_inp    INP   VSS cparasitic c=20f
XCw_inn    INN   VSS cparasitic c=20f
XCw_prep   PREP  VSS cparasitic c=20f
XCw_pren   PREN  VSS cparasitic c=20f
XCw_out    OUT   VSS cparasitic c=50f

.ends cal_comparator
