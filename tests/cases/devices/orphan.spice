+ sky130_fd_pr__nfet_01v8 w=5 l=4
.subckt lsf_case_orphan D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.ends
