* lsf_mosres_w0p42_l20_n13: 13 pfet_01v8_lvt segments of W = 0.42 um, L = 20 um in series
.subckt lsf_mosres_w0p42_l20_n13 A B G W
XM1 A G s1 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM2 s1 G s2 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM3 s2 G s3 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM4 s3 G s4 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM5 s4 G s5 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM6 s5 G s6 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM7 s6 G s7 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM8 s7 G s8 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM9 s8 G s9 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM10 s9 G s10 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM11 s10 G s11 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM12 s11 G s12 W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM13 s12 G B W sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends
