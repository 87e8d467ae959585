.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
.ends sky130_fd_pr__res_xhigh_po_0p35
