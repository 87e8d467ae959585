* lsf_mirror_p_w2_l8_a1_b2: pfet_01v8_lvt mirror of 1 reference and 2 output fingers, W = 2 um, L = 8 um
* The two end dummies have gate, source and drain on B
.subckt lsf_mirror_p_w2_l8_a1_b2 DREF DOUT S B
XREF1 DREF DREF S B sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XOUT1 DOUT DREF S B sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XOUT2 DOUT DREF S B sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XDUMMY1 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=8
XDUMMY2 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=8
.ends
