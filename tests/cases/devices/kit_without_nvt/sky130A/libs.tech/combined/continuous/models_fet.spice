* The kit's lvt transistors without nfet_03v3_nvt
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.ends sky130_fd_pr__pfet_01v8_lvt
