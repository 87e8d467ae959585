* A second definition of the cell in split/cell.spice
.subckt lsf_case_cell D G S B
XA1 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=8
.ends
