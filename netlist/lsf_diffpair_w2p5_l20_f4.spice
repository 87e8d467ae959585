* lsf_diffpair_w2p5_l20_f4: nfet_01v8_lvt pair of 4 fingers a device, W = 2.5 um, L = 20 um, A B B A A B B A
* The two end dummies have gate, source and drain on B
.subckt lsf_diffpair_w2p5_l20_f4 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XA2 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XA3 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XA4 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XB1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XB2 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XB3 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XB4 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20
.ends
