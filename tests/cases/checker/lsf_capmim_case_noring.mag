magic
tech sky130A
timestamp 1798012025
<< checkpaint >>
rect -180 -80 2480 2180
<< metal3 >>
rect 450 1150 850 1550
rect 950 1150 1350 1550
rect 1450 1150 1850 1550
rect 450 550 850 950
rect 950 550 1350 950
rect 1450 550 1850 950
<< mimcap >>
rect 500 1400 800 1500
rect 500 1300 600 1400
rect 700 1300 800 1400
rect 500 1200 800 1300
rect 1000 1400 1300 1500
rect 1000 1300 1100 1400
rect 1200 1300 1300 1400
rect 1000 1200 1300 1300
rect 1500 1400 1800 1500
rect 1500 1300 1600 1400
rect 1700 1300 1800 1400
rect 1500 1200 1800 1300
rect 500 800 800 900
rect 500 700 600 800
rect 700 700 800 800
rect 500 600 800 700
rect 1000 800 1300 900
rect 1000 700 1100 800
rect 1200 700 1300 800
rect 1000 600 1300 700
rect 1500 800 1800 900
rect 1500 700 1600 800
rect 1700 700 1800 800
rect 1500 600 1800 700
<< mimcapcontact >>
rect 600 1300 700 1400
rect 1100 1300 1200 1400
rect 1600 1300 1700 1400
rect 600 700 700 800
rect 1100 700 1200 800
rect 1600 700 1700 800
<< properties >>
string lsf_array_columns 5
string lsf_array_rows 4
string lsf_case 2 x 3 core of MIM units declared as a 4 x 5 array, with no dummy ring
string lsf_generator written by tests/cases/checker/make_cases.tcl
string lsf_unit_pitch_x 5
string lsf_unit_pitch_y 6
string lsf_unit_side 3
<< end >>
