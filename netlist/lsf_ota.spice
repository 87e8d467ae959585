* lsf_ota: fully balanced two-stage Miller OTA with continuous-time common-mode feedback and a start-up circuit
* OUTP follows INP. IBIAS sinks 0.25 uA into the tail mirror's diode; every
* current source is a 2/8 um unit on that diode's gate.
.subckt lsf_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* Tail: the diode and two output fingers, 0.5 uA
XTAIL IBIAS TAIL VSS VSS lsf_mirror_n_w2_l8_a1_b2
* First stage: nfet_01v8 pair of 40/8 um a side, pfet loads of 2 x 16/16 um on the feedback's gate CMC
XPAIR X1A X1B INP INN TAIL VSS lsf_diffpair_svt_w5_l8_f8
XLOADA1 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADA2 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADB1 X1B CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADB2 X1B CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
* Second stage: pfet drivers of 80/4 um, sinks of six stacked unit pairs, 0.75 uA a side
XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
XDRIVEB OUTN X1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
XSINKA1H OUTP IBIAS SA1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA1L SA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA2H OUTP IBIAS SA2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA2L SA2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA3H OUTP IBIAS SA3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA3L SA3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA4H OUTP IBIAS SA4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA4L SA4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA5H OUTP IBIAS SA5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA5L SA5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA6H OUTP IBIAS SA6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKA6L SA6 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB1H OUTN IBIAS SB1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB1L SB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB2H OUTN IBIAS SB2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB2L SB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB3H OUTN IBIAS SB3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB3L SB3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB4H OUTN IBIAS SB4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB4L SB4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB5H OUTN IBIAS SB5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB5L SB5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB6H OUTN IBIAS SB6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XSINKB6L SB6 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
* Miller capacitors of 40 x 40 um with nulling resistors of xhigh poly, 10 um long
XRZA X1A ZA VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XRZB X1B ZB VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Common-mode feedback: one pair compares OUTP with VCM and one OUTN, each on
* a unit tail. The output devices' drains meet on the diode CMC, which the
* loads mirror 1:1; the VCM devices' drains meet on the matching diode CMR.
XCMA CMC OUTP TCA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMAR CMR VCM TCA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMB CMC OUTN TCB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMBR CMR VCM TCB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMTA TCA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XCMTB TCB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
XCMD1 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XCMD2 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XCMDR1 CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XCMDR2 CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
* Start-up: a 21 nA pull-up holds SU high while both outputs sit below the
* detectors' threshold, and SU pulls the first-stage outputs down, which
* turns the drivers on. In operation the detectors hold SU near VSS.
XSUBIAS PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XSUPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XSUPU SU PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XSUDA SU OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XSUDB SU OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XSUA X1A SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XSUB X1B SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
