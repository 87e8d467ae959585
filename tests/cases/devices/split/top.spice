* A block of the cell in cell.spice
.subckt lsf_case_block D1 D2 G S B
XC1 D1 G S B lsf_case_cell
XC2 D2 G S B lsf_case_cell
.ends
