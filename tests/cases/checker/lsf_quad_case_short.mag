magic
tech sky130A
magscale 1 2
timestamp 1798006604
<< checkpaint >>
rect -1860 -1860 2660 2460
<< nwell >>
rect -600 1020 1400 1200
rect -600 -420 -420 1020
rect 0 0 800 600
rect 1220 -420 1400 1019
rect -600 -600 1400 -420
<< pmos >>
rect 360 200 440 400
<< pdiff >>
rect 200 200 360 400
rect 440 200 600 400
<< psubdiff >>
rect -140 660 940 740
rect -140 -60 -60 660
rect 860 -60 940 660
rect -140 -140 940 -60
<< nsubdiff >>
rect -560 1080 1360 1160
rect -560 -480 -480 1080
rect 1280 -480 1360 1080
rect -560 -560 1360 -480
<< poly >>
rect 360 400 440 500
rect 360 100 440 200
<< properties >>
string lsf_case n-well guard ring whose right side stops one 0.005 um step short of the top side
string lsf_generator written by tests/cases/checker/make_cases.tcl
<< end >>
