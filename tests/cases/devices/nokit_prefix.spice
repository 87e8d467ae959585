* A device that takes the kit's prefix but is not in the kit
.subckt lsf_case_nokit_prefix D G S B
XA1 D G S B sky130_fd_pr__nokit_fet w=5 l=4
.ends
