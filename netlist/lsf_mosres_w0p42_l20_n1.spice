* lsf_mosres_w0p42_l20_n1: 1 pfet_01v8_lvt segments of W = 0.42 um, L = 20 um in series
.subckt lsf_mosres_w0p42_l20_n1 A B G W
XM1 A G B W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends
