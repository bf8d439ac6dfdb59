* ============================================================================
* opamp_a_model.sp -- op-amp A as a two-stage Miller macromodel
* ============================================================================
* Elements are small-signal values at the operating point of the transistor
* block run. X rests at 0 V and OUT holds VQ while it delivers IQ, so the
* input offset is zero. The Miller branch is kept because it lowers the output
* impedance above the dominant pole, which a gain block with a series output
* resistor would not do.
.subckt opamp_a_model INP INN OUT VSS
+ gm1=200u g1=3n c1=1p mirror=1meg cascode=10meg gm2=4.5m g2=40u c2=1p cc=20p rz=3k
+ cin=5p cg=0.1p iq=0.8m vq=1.5

* input capacitors
Cin   INP  INN  {cin}
Cgp   INP  VSS  {cg}
Cgn   INN  VSS  {cg}

* Half the pair's current passes the mirror pole (M), and all of it the
* cascode pole (P), on nodes of 1 kOhm.
Gm    VSS  M    INP  INN  1m
Rm    M    VSS  1k
Cm    M    VSS  {1/(6.283185307*mirror*1e3)}
Gpd   VSS  P    INP  INN  0.5m
Gpm   VSS  P    M    VSS  0.5m
Rp    P    VSS  1k
Cp    P    VSS  {1/(6.283185307*cascode*1e3)}

* first stage
G1    X    VSS  P    VSS  {gm1}
R1    X    VSS  {1/g1}
C1    X    VSS  {c1}

* second stage and its quiescent output current
G2    OUT  VSS  X    VSS  {gm2}
R2    OUT  VSS  {1/g2}
C2    OUT  VSS  {c2}
Iq    VSS  OUT  {iq + g2*vq}

* Miller compensation
Rz    OUT  Z    {rz}
Cc    Z    X    {cc}
.ends opamp_a_model
