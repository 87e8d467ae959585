magic
tech sky130A
magscale 1 2
timestamp 1798012025
<< checkpaint >>
rect -1360 -1360 5960 5560
<< metal3 >>
rect -100 3500 700 4300
rect 900 3500 1700 4300
rect 1900 3500 2700 4300
rect 2900 3500 3700 4300
rect 3900 3500 4700 4300
rect -100 2300 700 3100
rect 900 2300 1700 3100
rect 1900 2300 2700 3100
rect 2900 2300 3700 3100
rect 3900 2300 4700 3100
rect -99 1100 701 1900
rect 900 1100 1700 1900
rect 1900 1100 2700 1900
rect 2900 1100 3700 1900
rect 3900 1100 4700 1900
rect -100 -100 700 700
rect 900 -100 1700 700
rect 1900 -100 2700 700
rect 2900 -100 3700 700
rect 3900 -100 4700 700
<< mimcap >>
rect 0 4000 600 4200
rect 0 3800 200 4000
rect 400 3800 600 4000
rect 0 3600 600 3800
rect 1000 4000 1600 4200
rect 1000 3800 1200 4000
rect 1400 3800 1600 4000
rect 1000 3600 1600 3800
rect 2000 4000 2600 4200
rect 2000 3800 2200 4000
rect 2400 3800 2600 4000
rect 2000 3600 2600 3800
rect 3000 4000 3600 4200
rect 3000 3800 3200 4000
rect 3400 3800 3600 4000
rect 3000 3600 3600 3800
rect 4000 4000 4600 4200
rect 4000 3800 4200 4000
rect 4400 3800 4600 4000
rect 4000 3600 4600 3800
rect 0 2800 600 3000
rect 0 2600 200 2800
rect 400 2600 600 2800
rect 0 2400 600 2600
rect 1000 2800 1600 3000
rect 1000 2600 1200 2800
rect 1400 2600 1600 2800
rect 1000 2400 1600 2600
rect 2000 2800 2600 3000
rect 2000 2600 2200 2800
rect 2400 2600 2600 2800
rect 2000 2400 2600 2600
rect 3000 2800 3600 3000
rect 3000 2600 3200 2800
rect 3400 2600 3600 2800
rect 3000 2400 3600 2600
rect 4000 2800 4600 3000
rect 4000 2600 4200 2800
rect 4400 2600 4600 2800
rect 4000 2400 4600 2600
rect 1 1600 601 1800
rect 1 1400 201 1600
rect 401 1400 601 1600
rect 1 1200 601 1400
rect 1000 1600 1600 1800
rect 1000 1400 1200 1600
rect 1400 1400 1600 1600
rect 1000 1200 1600 1400
rect 2000 1600 2600 1800
rect 2000 1400 2200 1600
rect 2400 1400 2600 1600
rect 2000 1200 2600 1400
rect 3000 1600 3600 1800
rect 3000 1400 3200 1600
rect 3400 1400 3600 1600
rect 3000 1200 3600 1400
rect 4000 1600 4600 1800
rect 4000 1400 4200 1600
rect 4400 1400 4600 1600
rect 4000 1200 4600 1400
rect 0 400 600 600
rect 0 200 200 400
rect 400 200 600 400
rect 0 0 600 200
rect 1000 400 1600 600
rect 1000 200 1200 400
rect 1400 200 1600 400
rect 1000 0 1600 200
rect 2000 400 2600 600
rect 2000 200 2200 400
rect 2400 200 2600 400
rect 2000 0 2600 200
rect 3000 400 3600 600
rect 3000 200 3200 400
rect 3400 200 3600 400
rect 3000 0 3600 200
rect 4000 400 4600 600
rect 4000 200 4200 400
rect 4400 200 4600 400
rect 4000 0 4600 200
<< mimcapcontact >>
rect 200 3800 400 4000
rect 1200 3800 1400 4000
rect 2200 3800 2400 4000
rect 3200 3800 3400 4000
rect 4200 3800 4400 4000
rect 200 2600 400 2800
rect 1200 2600 1400 2800
rect 2200 2600 2400 2800
rect 3200 2600 3400 2800
rect 4200 2600 4400 2800
rect 201 1400 401 1600
rect 1200 1400 1400 1600
rect 2200 1400 2400 1600
rect 3200 1400 3400 1600
rect 4200 1400 4400 1600
rect 200 200 400 400
rect 1200 200 1400 400
rect 2200 200 2400 400
rect 3200 200 3400 400
rect 4200 200 4400 400
<< properties >>
string lsf_array_columns 5
string lsf_array_rows 4
string lsf_case 4 x 5 array of MIM units with the unit at row 1, column 0 moved 0.005 um off its pitch
string lsf_generator written by tests/cases/checker/make_cases.tcl
string lsf_unit_pitch_x 5
string lsf_unit_pitch_y 6
string lsf_unit_side 3
<< end >>
