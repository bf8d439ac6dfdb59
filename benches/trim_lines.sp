* ============================================================================
* trim_lines.sp -- VDDA-level trim lines of one buffer from a code
* ============================================================================
* The lines stand for the level shifters' OUTB, low for a cell that is on, and
* keep the code law of the logic: unit k is on from code 16(k + 1), the B lines
* carry the low four bits, and H follows HALF. Each drives its line through
* 200 Ohm. CODE and HALF are plain numbers (volts) from the bench.
.subckt trim_lines CODE HALF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 H

* thermometer units
BT0   T0_SRC 0 V = {vdd}*(V(CODE) < 15.5)
BT1   T1_SRC 0 V = {vdd}*(V(CODE) < 31.5)
BT2   T2_SRC 0 V = {vdd}*(V(CODE) < 47.5)
BT3   T3_SRC 0 V = {vdd}*(V(CODE) < 63.5)
BT4   T4_SRC 0 V = {vdd}*(V(CODE) < 79.5)
BT5   T5_SRC 0 V = {vdd}*(V(CODE) < 95.5)
BT6   T6_SRC 0 V = {vdd}*(V(CODE) < 111.5)
BT7   T7_SRC 0 V = {vdd}*(V(CODE) < 127.5)
BT8   T8_SRC 0 V = {vdd}*(V(CODE) < 143.5)
BT9   T9_SRC 0 V = {vdd}*(V(CODE) < 159.5)
BT10  T10_SRC 0 V = {vdd}*(V(CODE) < 175.5)
BT11  T11_SRC 0 V = {vdd}*(V(CODE) < 191.5)
BT12  T12_SRC 0 V = {vdd}*(V(CODE) < 207.5)
BT13  T13_SRC 0 V = {vdd}*(V(CODE) < 223.5)
BT14  T14_SRC 0 V = {vdd}*(V(CODE) < 239.5)

* low four bits
BB0   B0_SRC 0 V = {vdd}*(1 - floor((V(CODE) + 0.5)/1) + 2*floor((V(CODE) + 0.5)/2))
BB1   B1_SRC 0 V = {vdd}*(1 - floor((V(CODE) + 0.5)/2) + 2*floor((V(CODE) + 0.5)/4))
BB2   B2_SRC 0 V = {vdd}*(1 - floor((V(CODE) + 0.5)/4) + 2*floor((V(CODE) + 0.5)/8))
BB3   B3_SRC 0 V = {vdd}*(1 - floor((V(CODE) + 0.5)/8) + 2*floor((V(CODE) + 0.5)/16))

* half cell
BH    H_SRC  0 V = {vdd}*(V(HALF) < 0.5)

RT0   T0_SRC T0 200
RT1   T1_SRC T1 200
RT2   T2_SRC T2 200
RT3   T3_SRC T3 200
RT4   T4_SRC T4 200
RT5   T5_SRC T5 200
RT6   T6_SRC T6 200
RT7   T7_SRC T7 200
RT8   T8_SRC T8 200
RT9   T9_SRC T9 200
RT10  T10_SRC T10 200
RT11  T11_SRC T11 200
RT12  T12_SRC T12 200
RT13  T13_SRC T13 200
RT14  T14_SRC T14 200
RB0   B0_SRC B0 200
RB1   B1_SRC B1 200
RB2   B2_SRC B2 200
RB3   B3_SRC B3 200
RH    H_SRC H 200
.ends trim_lines
