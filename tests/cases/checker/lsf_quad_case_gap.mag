magic
tech sky130A
timestamp 1798012025
<< checkpaint >>
rect -930 -930 1330 1230
<< nwell >>
rect -300 510 700 600
rect -300 -210 -210 510
rect 0 0 400 300
rect 610 -210 700 510
rect -300 -300 700 -210
<< pmos >>
rect 180 100 220 200
<< pdiff >>
rect 100 100 180 200
rect 220 100 300 200
<< psubdiff >>
rect -70 360 470 370
rect -70 150 -60 360
rect -40 330 440 340
rect -40 150 -30 330
rect -70 -60 -60 100
rect -40 -30 -30 100
rect 430 -30 440 330
rect -40 -40 440 -30
rect 460 -60 470 360
rect -70 -70 470 -60
<< nsubdiff >>
rect -280 570 680 580
rect -280 -270 -270 570
rect -250 540 650 550
rect -250 -240 -240 540
rect 640 -240 650 540
rect -250 -250 650 -240
rect 670 -270 680 570
rect -280 -280 680 -270
<< psubdiffcont >>
rect -60 340 460 360
rect -60 150 -40 340
rect -60 -40 -40 100
rect 440 -40 460 340
rect -60 -60 460 -40
<< nsubdiffcont >>
rect -270 550 670 570
rect -270 -250 -250 550
rect 650 -250 670 550
rect -270 -270 670 -250
<< poly >>
rect 180 200 220 250
rect 180 50 220 100
<< locali >>
rect -280 570 680 580
rect -280 -270 -270 570
rect -250 540 650 550
rect -250 -240 -240 540
rect -70 360 470 370
rect -70 150 -60 360
rect -40 330 440 340
rect -40 150 -30 330
rect -70 -60 -60 100
rect -40 -30 -30 100
rect 430 -30 440 330
rect -40 -40 440 -30
rect 460 -60 470 360
rect -70 -70 470 -60
rect 640 -240 650 540
rect -250 -250 650 -240
rect 670 -270 680 570
rect -280 -280 680 -270
<< viali >>
rect -270 550 670 570
rect -270 -250 -250 550
rect -60 340 460 360
rect -60 150 -40 340
rect -60 -40 -40 100
rect 440 -40 460 340
rect -60 -60 460 -40
rect 650 -250 670 550
rect -270 -270 670 -250
<< metal1 >>
rect -280 570 680 580
rect -280 -270 -270 570
rect -250 540 650 550
rect -250 -240 -240 540
rect -70 360 470 370
rect -70 150 -60 360
rect -40 330 440 340
rect -40 150 -30 330
rect -70 -60 -60 100
rect -40 -30 -30 100
rect 430 -30 440 330
rect -40 -40 440 -30
rect 460 -60 470 360
rect -70 -70 470 -60
rect 640 -240 650 540
rect -250 -250 650 -240
rect 670 -270 680 570
rect -280 -280 680 -270
<< labels >>
rlabel metal1 -70 -70 470 -30 0 VSS
rlabel metal1 -280 540 680 580 0 VDD
<< properties >>
string lsf_case p-tap guard ring with a 0.5 um gap in its left side
string lsf_generator written by tests/cases/checker/make_cases.tcl
<< end >>
