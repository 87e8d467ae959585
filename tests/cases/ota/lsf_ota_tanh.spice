* Stand-in lsf_ota whose sides swing 0.3 V tanh(A0 vd / 0.6 V), A0 = 1e4, so that its gain falls as
* 1 - (side / 0.3 V)^2 and is 0.8 of A0 at 0.3 V sqrt(0.2) = 134.16 mV a side. The inner nodes that the
* benches' operating-point check reads are held at working values, the other named ones sit on 1 Mohm to VSS.
.subckt lsf_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
BP OUTP VCM V = 0.3 * tanh(1e4 * v(INP, INN) / 0.6)
BN OUTN VCM V = -0.3 * tanh(1e4 * v(INP, INN) / 0.6)
RBIAS IBIAS VSS 1meg
V1 X1A VSS 0.75
V2 X1B VSS 0.75
R3 ZA VSS 1meg
R4 ZB VSS 1meg
V5 CMC VSS 0.7
R6 CMR VSS 1meg
R7 PB VSS 1meg
R8 SU VSS 1meg
V9 TAIL VSS 0.35
R10 TCA VSS 1meg
R11 TCB VSS 1meg
.ends
