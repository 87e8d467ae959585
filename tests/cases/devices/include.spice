* A netlist that brings in devices from elsewhere
.include nokit_models.spice
.subckt lsf_case_include D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.ends
