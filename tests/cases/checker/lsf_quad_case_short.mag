magic
tech sky130A
magscale 1 2
timestamp 1798012025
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
rect -140 720 940 740
rect -140 -120 -120 720
rect -80 660 880 680
rect -80 -60 -60 660
rect 860 -60 880 660
rect -80 -80 880 -60
rect 920 -120 940 720
rect -140 -140 940 -120
<< nsubdiff >>
rect -560 1140 1360 1160
rect -560 -540 -540 1140
rect -500 1080 1300 1100
rect -500 -480 -480 1080
rect 1280 -480 1300 1080
rect -500 -500 1300 -480
rect 1340 -540 1360 1140
rect -560 -560 1360 -540
<< psubdiffcont >>
rect -120 680 920 720
rect -120 -80 -80 680
rect 880 -80 920 680
rect -120 -120 920 -80
<< nsubdiffcont >>
rect -540 1100 1340 1140
rect -540 -500 -500 1100
rect 1300 -500 1340 1100
rect -540 -540 1340 -500
<< poly >>
rect 360 400 440 500
rect 360 100 440 200
<< locali >>
rect -560 1140 1360 1160
rect -560 -540 -540 1140
rect -500 1080 1300 1100
rect -500 -480 -480 1080
rect -140 720 940 740
rect -140 -120 -120 720
rect -80 660 880 680
rect -80 -60 -60 660
rect 860 -60 880 660
rect -80 -80 880 -60
rect 920 -120 940 720
rect -140 -140 940 -120
rect 1280 -480 1300 1080
rect -500 -500 1300 -480
rect 1340 -540 1360 1140
rect -560 -560 1360 -540
<< viali >>
rect -540 1100 1340 1140
rect -540 -500 -500 1100
rect -120 680 920 720
rect -120 -80 -80 680
rect 880 -80 920 680
rect -120 -120 920 -80
rect 1300 -500 1340 1100
rect -540 -540 1340 -500
<< metal1 >>
rect -560 1140 1360 1160
rect -560 -540 -540 1140
rect -500 1080 1300 1100
rect -500 -480 -480 1080
rect -140 720 940 740
rect -140 -120 -120 720
rect -80 660 880 680
rect -80 -60 -60 660
rect 860 -60 880 660
rect -80 -80 880 -60
rect 920 -120 940 720
rect -140 -140 940 -120
rect 1280 -480 1300 1080
rect -500 -500 1300 -480
rect 1340 -540 1360 1140
rect -560 -560 1360 -540
<< labels >>
rlabel metal1 -140 -140 940 -60 0 VSS
rlabel metal1 -560 1080 1360 1160 0 VDD
<< properties >>
string lsf_case n-well guard ring whose right side stops one 0.005 um step short of the top side
string lsf_generator written by tests/cases/checker/make_cases.tcl
<< end >>
