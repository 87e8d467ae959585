* A subcircuit without its end line
.subckt lsf_case_unended D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4
