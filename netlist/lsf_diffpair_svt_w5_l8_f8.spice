* lsf_diffpair_svt_w5_l8_f8: nfet_01v8 pair of 8 fingers a device, W = 5 um, L = 8 um, A B B A A B B A A B B A A B B A
* The two end dummies have gate, source and drain on B
.subckt lsf_diffpair_svt_w5_l8_f8 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA4 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA5 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA6 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA7 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XA8 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB4 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB5 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB6 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB7 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XB8 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=8
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=8
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8 w=5 l=8
.ends
