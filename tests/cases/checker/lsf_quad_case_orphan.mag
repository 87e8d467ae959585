magic
tech sky130A
timestamp 1798006604
<< checkpaint >>
rect -930 -930 1330 1230
<< nwell >>
rect -300 510 700 600
rect -300 -210 -210 510
rect 610 -210 700 510
rect -300 -300 700 -210
<< psubdiff >>
rect -70 330 470 370
rect -70 -30 -30 330
rect 430 -30 470 330
rect -70 -70 470 -30
<< nsubdiff >>
rect -280 540 680 580
rect -280 -240 -240 540
rect 640 -240 680 540
rect -280 -280 680 -240
use lsf_case_device  lsf_case_device_0
timestamp 1798006604
transform 1 0 0 0 1 0
box 0 0 400 300
<< properties >>
string lsf_case closed guard rings around a subcell whose layout is missing
string lsf_generator written by tests/cases/checker/make_cases.tcl
<< end >>
