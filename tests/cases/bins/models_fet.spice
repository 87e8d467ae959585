* Bins of a made-up device, after a longer name that starts alike and ends first

.subckt  sky130_fd_pr__nokit_fet_lvt  d g s b  mult=1
.model nokit_lvt_model.1 nmos
+ lmin = 1E-7 lmax = 9E-5 wmin = 1E-7 wmax = 9E-3
.ends sky130_fd_pr__nokit_fet_lvt

.subckt  sky130_fd_pr__nokit_fet  d g s b  mult=1
.model nokit_model.1 nmos
+ lmin = 3E-6 lmax = 4E-6 wmin = 5E-6
+ wmax = 5.5E-6
.model nokit_model.2 nmos
+ lmin = 5E-7 lmax = 3E-6 wmin = 7E-6
+ wmax = 6E-6
.ends sky130_fd_pr__nokit_fet

.subckt  sky130_fd_pr__nokit_fet_hvt  d g s b  mult=1
.model nokit_hvt_model.1 nmos
+ lmin = 2E-7 lmax = 8E-5 wmin = 2E-7 wmax = 8E-3
.ends sky130_fd_pr__nokit_fet_hvt
