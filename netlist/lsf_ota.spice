* lsf_ota: fully balanced two-stage Miller OTA with continuous-time common-mode feedback and a start-up circuit
* OUTP follows INP. IBIAS sinks 0.25 uA into the tail mirror's diode; every
* current source is a 4/16 um unit on that diode's gate.
.subckt lsf_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* Tail: the diode and two output fingers, 0.5 uA
XTAIL IBIAS TAIL VSS VSS lsf_mirror_n_w4_l16_a1_b2
* First stage: nfet_01v8_lvt pair of 10/20 um a side, pfet loads of 2 x 16/16 um on the feedback's gate CMC
XPAIR X1A X1B INP INN TAIL VSS lsf_diffpair_w2p5_l20_f4
XLOADA1 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADA2 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADB1 X1B CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XLOADB2 X1B CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16
* Second stage: pfet drivers of 100/6 um, sinks of three units, 0.75 uA a side
XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6
XDRIVEB OUTN X1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6
XSINKA1 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XSINKA2 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XSINKA3 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XSINKB1 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XSINKB2 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XSINKB3 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
* Miller capacitors of 40 x 40 um with nulling resistors of xhigh poly, 32 um long
XRZA X1A ZA VSS sky130_fd_pr__res_xhigh_po_0p35 l=32
XRZB X1B ZB VSS sky130_fd_pr__res_xhigh_po_0p35 l=32
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Common-mode feedback: one pair compares OUTP with VCM and one OUTN, each on
* a unit tail. The output devices' drains meet on the diode CMC, which the
* loads mirror 1:1; the VCM devices' drains meet on the matching diode CMR.
XCMA CMC OUTP TCA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMAR CMR VCM TCA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMB CMC OUTN TCB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMBR CMR VCM TCB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20
XCMTA TCA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XCMTB TCB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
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
XSUDA SU OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XSUDB SU OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XSUA X1A SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XSUB X1B SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends
