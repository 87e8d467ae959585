* A subcircuit of ours under the name of a kit device
.subckt sky130_fd_pr__nfet_01v8 D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.ends
