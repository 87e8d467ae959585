* Every allowed device, a continuation line, comments and a subcircuit of our own
.subckt lsf_case_unit A B G VDD VSS
XN1 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XP1 A G B VDD sky130_fd_pr__pfet_01v8_lvt
+ w=2 l=0.35
XH1 A G B VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 $ thick-oxide native device
MN2 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l = 4
* XS1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=26
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lsf_case_unit

.subckt lsf_case_top A B G VDD VSS
XU1 A B G VDD VSS lsf_case_unit
XU2 B A G
+ VDD VSS
+ lsf_case_unit
.ends
