* lsf_mosres_w0p42_l20_n6: 6 pfet_01v8_lvt segments of W = 0.42 um, L = 20 um in series
.subckt lsf_mosres_w0p42_l20_n6 A B G W
XM1 A G s1 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM2 s1 G s2 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM3 s2 G s3 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM4 s3 G s4 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM5 s4 G s5 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM6 s5 G B W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends
