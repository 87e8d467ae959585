* An instance of a subcircuit of ours that no netlist defines
.subckt lsf_case_undefined DREF DOUT S B
XM1 DREF DOUT S B lsf_mirror_n_w9_l9_a1_b2
.ends
