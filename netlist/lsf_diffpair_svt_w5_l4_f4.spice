* lsf_diffpair_svt_w5_l4_f4: nfet_01v8 pair of 4 fingers a device, W = 5 um, L = 4 um, A B B A A B B A
* The two end dummies have gate, source and drain on B
.subckt lsf_diffpair_svt_w5_l4_f4 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=4
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=4
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=4
XA4 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=4
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=4
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=4
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=4
XB4 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=4
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=4
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8 w=5 l=4
.ends
