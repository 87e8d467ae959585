* lsf_capmim_c26_12_12_s28p7: cap_mim_m3_1 units of 28.7 um a capacitor (C1 26, C2 12, CF 12) and a ring of 44 dummies, written by netlist/write_capmim.tcl
.subckt lsf_capmim_c26_12_12_s28p7 C1P_BOT C1P_TOP C1N_BOT C1N_TOP C2P_BOT C2P_TOP C2N_BOT C2N_TOP CFP_BOT CFP_TOP CFN_BOT CFN_TOP VSS
XC1P_1 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_2 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_3 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_4 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_5 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_6 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_7 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_8 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_9 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_10 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_11 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_12 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_13 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_14 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_15 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_16 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_17 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_18 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_19 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_20 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_21 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_22 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_23 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_24 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_25 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1P_26 C1P_TOP C1P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_1 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_2 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_3 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_4 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_5 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_6 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_7 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_8 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_9 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_10 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_11 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_12 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_13 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_14 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_15 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_16 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_17 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_18 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_19 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_20 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_21 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_22 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_23 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_24 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_25 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC1N_26 C1N_TOP C1N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_1 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_2 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_3 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_4 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_5 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_6 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_7 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_8 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_9 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_10 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_11 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2P_12 C2P_TOP C2P_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_1 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_2 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_3 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_4 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_5 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_6 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_7 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_8 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_9 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_10 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_11 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XC2N_12 C2N_TOP C2N_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_1 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_2 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_3 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_4 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_5 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_6 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_7 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_8 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_9 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_10 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_11 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFP_12 CFP_TOP CFP_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_1 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_2 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_3 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_4 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_5 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_6 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_7 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_8 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_9 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_10 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_11 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCFN_12 CFN_TOP CFN_BOT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_38 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_39 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_40 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_41 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_42 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_43 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XDUMMY_44 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends
