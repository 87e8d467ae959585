* Device lines that cannot be read, one a line
.subckt lsf_case_garbled_more D G S B
XA1 sky130_fd_pr__nfet_01v8_lvt
XA2 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4 B
MA3 D G S sky130_fd_pr__nfet_01v8_lvt w=5 l=4
XA4 D G sky130_fd_pr__nfet_01v8_lvt w=5 l=4
XA5 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4u
XA6 D G S B sky130_fd_pr__nfet_01v8_lvt w=5
XA7 D G S B sky130_fd_pr__nfet_01v8_lvt w==5 l=4
.ends
