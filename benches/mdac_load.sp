* ============================================================================
* mdac_load.sp -- ADC stage loads on the reference outputs
* ============================================================================

* ----------------------------------------------------------------------------
* transmission gate
* ----------------------------------------------------------------------------
.subckt load_tgate A B EN ENB VDDA VSS wn=10u wp=20u
XMn A EN  B VSS  sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMp A ENB B VDDA sg13_hv_pmos w={wp} l=0.4u  as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends load_tgate

* ----------------------------------------------------------------------------
* one 1.5-bit MDAC sampling network with its two comparators and CMFB cap
* ----------------------------------------------------------------------------
* Top plates sit on VCMX, the virtual ground of the stage amplifier, so the
* reference delivers the whole Cs x (Vref - Vin) at each phase 2.
.subckt mdac_stage VDDA VSS VREFP VREFN VCMX VC1P VCM VC1N VINP VINN
+ P1 P1B P2 P2B UP UPB DN DNB MID MIDB side=16.3u wn=20u wp=40u

* sampling caps
XCsp BP VCMX cap_cmim w={side} l={side}
XCsn BN VCMX cap_cmim w={side} l={side}

* phase 1: track the stage input
XTip VINP BP P1 P1B VDDA VSS load_tgate wn={wn} wp={wp}
XTin VINN BN P1 P1B VDDA VSS load_tgate wn={wn} wp={wp}

* phase 2: code +1, -1 or 0
XTup VREFP BP UP UPB VDDA VSS load_tgate wn={wn} wp={wp}
XTun VREFN BN UP UPB VDDA VSS load_tgate wn={wn} wp={wp}
XTdp VREFN BP DN DNB VDDA VSS load_tgate wn={wn} wp={wp}
XTdn VREFP BN DN DNB VDDA VSS load_tgate wn={wn} wp={wp}
XTmd BP    BN MID MIDB VDDA VSS load_tgate wn={wn} wp={wp}

* comparator and CMFB caps: input in phase 1, reference tap in phase 2
XCkp KP VSS cap_cmim w=2.5u l=2.5u
XCkn KN VSS cap_cmim w=2.5u l=2.5u
XCkm KM VSS cap_cmim w=3.6u l=3.6u
XTkp1 VINP KP P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkp2 VC1P KP P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XTkn1 VINN KN P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkn2 VC1N KN P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XTkm1 VINP KM P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XTkm2 VCM  KM P2 P2B VDDA VSS load_tgate wn=2u wp=4u
.ends mdac_stage

* ----------------------------------------------------------------------------
* 3-bit last stage: six comparators sampling the R2 taps
* ----------------------------------------------------------------------------
.subckt flash3_load VDDA VSS VL3_0 VL3_1 VL3_2 VL3_3 VL3_4 VL3_5 VIN P1 P1B P2 P2B
XC0 K0 VSS cap_cmim w=3.6u l=3.6u
XC1 K1 VSS cap_cmim w=3.6u l=3.6u
XC2 K2 VSS cap_cmim w=3.6u l=3.6u
XC3 K3 VSS cap_cmim w=3.6u l=3.6u
XC4 K4 VSS cap_cmim w=3.6u l=3.6u
XC5 K5 VSS cap_cmim w=3.6u l=3.6u
XS0a VIN K0 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS1a VIN K1 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS2a VIN K2 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS3a VIN K3 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS4a VIN K4 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS5a VIN K5 P1 P1B VDDA VSS load_tgate wn=2u wp=4u
XS0b VL3_0 K0 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XS1b VL3_1 K1 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XS2b VL3_2 K2 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XS3b VL3_3 K3 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XS4b VL3_4 K4 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
XS5b VL3_5 K5 P2 P2B VDDA VSS load_tgate wn=2u wp=4u
.ends flash3_load
