* A standard-threshold nfet_01v8 as a subcircuit instance
.subckt lsf_case_svt D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=4
.ends
