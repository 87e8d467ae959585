* pfet_01v8_lvt at the lvt gate rule
.subckt lsf_case_shortest D G S B
XA1 D G S B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends
