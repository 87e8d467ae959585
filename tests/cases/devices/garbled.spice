* A device line whose l has no value
.subckt lsf_case_garbled D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=
.ends
