* A kit diode, which is not an allowed device
.subckt lsf_case_diode A B
D1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
