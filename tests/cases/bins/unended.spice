* A made-up device whose subcircuit has no end line of its own

.subckt  sky130_fd_pr__nokit_fet  d g s b  mult=1
.model nokit_model.1 nmos
+ lmin = 3E-6 lmax = 4E-6 wmin = 5E-6 wmax = 6E-6
.ends sky130_fd_pr__nokit_fet_hvt
