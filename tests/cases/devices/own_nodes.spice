* A cell of ours with a node short, and a capacitor as an M element
.subckt lsf_case_pair A B G S
XA1 A G S S sky130_fd_pr__nfet_01v8_lvt w=5 l=4
XB1 B G S S sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.ends
.subckt lsf_case_pairs A B G S
XP1 A B G lsf_case_pair
MC1 A B G S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
