* lsf_mirror_n_w4_l16_a1_b2: nfet_01v8_lvt mirror of 1 reference and 2 output fingers, W = 4 um, L = 16 um
* The two end dummies have gate, source and drain on B
.subckt lsf_mirror_n_w4_l16_a1_b2 DREF DOUT S B
XREF1 DREF DREF S B sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XOUT1 DOUT DREF S B sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XOUT2 DOUT DREF S B sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=16
.ends
