magic
tech sky130A
timestamp 1798012025
<< checkpaint >>
rect -680 -680 2980 2780
<< metal3 >>
rect -50 1750 350 2150
rect 450 1750 850 2150
rect 950 1750 1350 2150
rect 1450 1750 1850 2150
rect 1950 1750 2350 2150
rect -50 1150 350 1550
rect 450 1150 850 1550
rect 950 1150 1350 1550
rect 1450 1150 1850 1550
rect 1950 1150 2350 1550
rect -50 550 350 950
rect 450 550 850 950
rect 950 550 1350 950
rect 1450 550 1850 950
rect 1950 550 2350 950
rect -50 -50 350 350
rect 450 -50 850 350
rect 950 -50 1350 350
rect 1450 -50 1850 350
rect 1950 -50 2350 350
<< mimcap >>
rect 0 2000 300 2100
rect 0 1900 100 2000
rect 200 1900 300 2000
rect 0 1800 300 1900
rect 500 2000 800 2100
rect 500 1900 600 2000
rect 700 1900 800 2000
rect 500 1800 800 1900
rect 1000 2000 1300 2100
rect 1000 1900 1100 2000
rect 1200 1900 1300 2000
rect 1000 1800 1300 1900
rect 1500 2000 1800 2100
rect 1500 1900 1600 2000
rect 1700 1900 1800 2000
rect 1500 1800 1800 1900
rect 2000 2000 2300 2100
rect 2000 1900 2100 2000
rect 2200 1900 2300 2000
rect 2000 1800 2300 1900
rect 0 1400 300 1500
rect 0 1300 100 1400
rect 200 1300 300 1400
rect 0 1200 300 1300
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
rect 2000 1400 2300 1500
rect 2000 1300 2100 1400
rect 2200 1300 2300 1400
rect 2000 1200 2300 1300
rect 0 800 300 900
rect 0 700 100 800
rect 200 700 300 800
rect 0 600 300 700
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
rect 2000 800 2300 900
rect 2000 700 2100 800
rect 2200 700 2300 800
rect 2000 600 2300 700
rect 0 200 300 300
rect 0 100 100 200
rect 200 100 300 200
rect 0 0 300 100
rect 500 200 800 300
rect 500 100 600 200
rect 700 100 800 200
rect 500 0 800 100
rect 1000 200 1300 300
rect 1000 100 1100 200
rect 1200 100 1300 200
rect 1000 0 1300 100
rect 1500 200 1800 300
rect 1500 100 1600 200
rect 1700 100 1800 200
rect 1500 0 1800 100
rect 2000 200 2300 300
rect 2000 100 2100 200
rect 2200 100 2300 200
rect 2000 0 2300 100
<< mimcapcontact >>
rect 100 1900 200 2000
rect 600 1900 700 2000
rect 1100 1900 1200 2000
rect 1600 1900 1700 2000
rect 2100 1900 2200 2000
rect 100 1300 200 1400
rect 600 1300 700 1400
rect 1100 1300 1200 1400
rect 1600 1300 1700 1400
rect 2100 1300 2200 1400
rect 100 700 200 800
rect 600 700 700 800
rect 1100 700 1200 800
rect 1600 700 1700 800
rect 2100 700 2200 800
rect 100 100 200 200
rect 600 100 700 200
rect 1100 100 1200 200
rect 1600 100 1700 200
rect 2100 100 2200 200
<< properties >>
string lsf_array_columns 5
string lsf_array_rows 4
string lsf_case complete 4 x 5 array of MIM units, a 2 x 3 core in its dummy ring
string lsf_generator written by tests/cases/checker/make_cases.tcl
string lsf_unit_pitch_x 5
string lsf_unit_pitch_y 6
string lsf_unit_side 3
<< end >>
