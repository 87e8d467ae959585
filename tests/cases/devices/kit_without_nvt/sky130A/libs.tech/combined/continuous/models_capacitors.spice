.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
.ends sky130_fd_pr__cap_mim_m3_1
