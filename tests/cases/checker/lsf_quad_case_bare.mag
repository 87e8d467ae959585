magic
tech sky130A
timestamp 1798012025
<< checkpaint >>
rect -630 -630 1030 930
<< nwell >>
rect 0 0 400 300
<< pmos >>
rect 180 100 220 200
<< pdiff >>
rect 100 100 180 200
rect 220 100 300 200
<< poly >>
rect 180 200 220 250
rect 180 50 220 100
<< properties >>
string lsf_case one pfet and no guard ring
string lsf_generator written by tests/cases/checker/make_cases.tcl
<< end >>
