* Stand-in quad whose branches conduct g (v + k v^3), g = 10 nS, k = 10 /V2, for the distortion measure
* The cube is written as a product because ngspice raises the magnitude of a negative base.
.subckt lsf_quad_w0p42_l20_n13 INP INN OUTP OUTN GD GC W VDD VSS
BP INP OUTP I = 1e-8 * (v(INP, OUTP) + 10 * v(INP, OUTP) * v(INP, OUTP) * v(INP, OUTP))
BN INN OUTN I = 1e-8 * (v(INN, OUTN) + 10 * v(INN, OUTN) * v(INN, OUTN) * v(INN, OUTN))
.ends
