* nfet_01v8_lvt one 10 nm step short of the lvt gate rule
.subckt lsf_case_short_n D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.34
.ends
