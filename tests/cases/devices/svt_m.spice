* A standard-threshold nfet_01v8 as an M element
.subckt lsf_case_svt_m D G S B
MA1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=4
.ends
