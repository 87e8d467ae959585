# Using the library and the benches

Everything below runs from the top of the repository with `PDK_ROOT` set.

## Make targets and the hand analysis

`make layout`, `make check-layout` (guard rings and dummy rings), `make bench-quad`, `make sizing` (the hand analysis, which rewrites `doc/sizing.md` and `layout/sizes.tcl`), `make tests` and `make signoff` run the parts alone. `make clean` removes `build/`.

The hand analysis is `analysis/sizing.tcl` with its parts beside it: `devicedata.tcl` reads and checks the device data, `models.tcl` holds the conductance, capacitance, phase and noise models, `linearity.tcl` the quads' shift under signal and the swing needs, `ota.tcl` the headroom and offset of `lsf_ota`'s devices and the OTA bench's tables, `compensation.tcl` the compensation pick and `document.tcl` the text of `doc/sizing.md`.

`bench/biquad_study.sp` is a study deck, never signed off: the biquad at the design point with the real quads and array and ideal amplifiers, tuned by the 90 degree lock, which prints the notch depth by AC, by a small-pilot transient and with a 200 mVpp 10 Hz signal present (residue at 80, 100 and 120 Hz), and both amplifiers' offset gains. `bench/biquad_study_plan.sp` is the same on the plan's elements, for comparison. Each run takes about a minute: `tclsh bench/run.tcl bench/biquad_study.sp build/study/ss_0 -process ss -temp 0 -res high -cap high`.

`make otadata` simulates `lsf_ota`'s devices, a half circuit of its first stage and 100 mismatch samples of its input pair at thirteen corners (`build/analysis/otadata_CORNER.txt`), and `tclsh analysis/ota.tcl` turns these tables into their headroom and offset. The decks' defaults are `lsf_ota`'s sizes and currents, and a study of other sizes sets them with `make otadata OTAPARAMS="vcm=0.9 w5=120 l5=6"`. A changed `OTAPARAMS` does not rebuild existing tables, so remove them first.

`make otabench` runs `bench/ota.sp`, the biquad at the design point with `lsf_ota` as integrator A, at the nine corners of the hand analysis (`build/analysis/otabench_CORNER.txt`). `make sizing` takes each corner's loaded A0 and loop crossover from these tables in place of the global figures of the options `-a0`, `-fu_hz` and `-beta`.

## Generating a cell

The library builds the quads of 13, 9, 6 and 1 segments of W = 0.42 um, L = 20 um, the six-capacitor array `lsf_capmim_c26_12_12_s28p7` of 28.7 um units, 26 a capacitor for C1 and 12 for C2 and Cf, the input pairs `lsf_diffpair_w5_l4_f4` and `lsf_diffpair_w2p5_l20_f4` (the OTA's) and the 1:2 mirrors `lsf_mirror_n_w2_l8_a1_b2`, `lsf_mirror_p_w2_l8_a1_b2` and `lsf_mirror_n_w4_l16_a1_b2` (the OTA's bias). A point in a size is written as `p`, so `lsf_quad_w0p42_l20_n13` is the 13-segment quad. `make layout` takes the quads' segment counts from `layout/sizes.tcl`, which the hand analysis writes, and `tests/sizes.test` checks that every chosen quad has its netlist and is signed off. One generator run draws a cell of any size:

    LSF_GENERATOR=lsf_quad LSF_PARAMS="w 0.42 l 20 n 13" LSF_OUTDIR=build/mag \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/make_cell.tcl

Sizes are written as plain decimals (0.42, 20, 13). W is at most 14.585 um, because the strip's n-tap runs along one side only and LU.3 keeps every p+ diffusion within 15 um of a tap contact. The same holds for the fingers of the input pair and the mirrors, whose tap strip also runs along one side (LU.2 for n+ diffusion). A parameter outside the kit's limits, or not written as a plain decimal, stops the generator with a message that names it, and no `.mag` is left behind.

## Benches

A bench runs outside signoff at any corner:

    tclsh bench/run.tcl bench/quad.sp build/bench/quad_ss_0 -process ss -temp 0 -res high -cap high

`-process` takes a section of the kit's combined library, and `-res` and `-cap` a pair that the kit has (typ/typ, high/high, high/low, low/high, low/low). `-seed N` draws one sample of the kit's mismatch under a `_mm` section, as signoff does, and is refused for a deck that sets its own seed. Every option is checked before the run folder is made. A figure is a line `name = value` of the ngspice log, and a value that is not one plain real number (a complex pair, `nan`, trailing text) fails the run with the figure's name. A failed run prints no figures and leaves the ngspice logs in its run folder.

`bench/ota.sp` loads `lsf_ota` as integrator A of the biquad at the design point, with the real quads and array and an ideal amplifier as integrator B. It locks VC at 100 Hz as the study does and prints the OTA's figures at the lock: A0 at 100 Hz, the differential loop's crossover and phase margin by a voltage and a current injection at the OTA's inputs, the common-mode loop's from the VCM pin, the supply current with IBIAS's share, the output's common-mode error, the OTA's input noise at 10 and 100 Hz, and OTA A's own noise at the filter's output from 10 to 110 Hz. The noise comes from a second `lsf_ota` held at the first one's operating point with its inputs on AC ground, so the quads' noise is not in it. A run takes about 10 seconds. `bench/ota_margins.sp` is a study deck, never signed off, that prints VDS - VDSAT of each device group of `lsf_ota` in the same circuit at a VC given with `-params "vc=V"`.

Three more benches hold `lsf_ota` in the same setting for its large-signal figures.

| bench | what it prints |
| --- | --- |
| `bench/ota_startup.sp` | the common-mode error and differential output of integrator A at 20 ms (mV), and the last time its common mode was more than 10 mV from that end value (ms), for five starts: every node at VSS, every node at VDD, the drivers off (first-stage outputs at VDD, the rest at VSS), a 100 us ramp of VDD, VCM and IBIAS, and the filter's inputs held at VSS for 5 ms. |
| `bench/ota_swing.sp` | integrator A's swing a side where the OTA's loaded A0 = 1 / Re(1 / A) at 100 Hz has fallen by 20 % under an offset forced at its input, and where HD3 of a 10 Hz input reaches 1 %, with the input level and HD3 there. About 40 s a corner. |
| `bench/ota_offset.sp` | the OTA's input offset at VC = 0.13 V, one mismatch sample a run |

`make ota-offset` runs the offset bench at seeds 1 to 100 under the kit's mismatch at tt 27 C and sf 0 C through `bench/samples.tcl`, which runs any deck that way and prints a figure's mean and sample sigma:

    tclsh bench/samples.tcl bench/ota_offset.sp build/bench/ota_offset_tt_27 offset_mv 100 -process tt_mm -temp 27

The design is described in `doc/`: the quad (`doc/quad.md`), the hand sizing (`doc/sizing.md`, generated), the capacitor array and guard rings (`doc/capmim.md`), the input pair (`doc/diffpair.md`), the mirrors (`doc/mirror.md`) and the OTA (`doc/ota.md`). The design review's findings with the state of their tests are in `doc/design_review.rst`.

## The circuit around the OTA

Every OTA deck takes the circuit around `lsf_ota` from three includes, so that it is written once:

| include | what it holds |
| --- | --- |
| `bench/biquad.inc` | the supplies and bias, the filter's input, `Gin`, `G21`, `G12`, `GQ` and the capacitor array at the design point, `lsf_ota` as integrator A with a source in series with each input, an ideal integrator B, and starting guesses on the OTA's inner nodes |
| `bench/lock.inc` | VC at the 90 degree lock of integrator A against the 100 Hz pilot, by bisection from 10 mV up to the deck's `locktop`; without a lock the run fails, or goes on at the deck's `lockfallback` where that is above zero |
| `bench/oppoint.inc` | the operating point at the present VC, and a check that fails the run when it is not the intended one: the output, virtual-ground and integrator B common modes within 50 mV of VCM, the first-stage outputs 0.1 to 0.8 V below VDD, CMC 0.15 to 0.85 V below VDD, the tail between 0.15 and 0.6 V and the start-up node under 50 mV |

A deck sets `vdd`, `vcm`, `vwell`, `ibias`, `gain` and `vc` with `.param`, includes the cells' netlists and the includes it needs, and starts its own control block from the checked operating point. The starting guesses reach the operating point at every corner, so no deck sweeps the supply to start. signoff keeps the includes and drops only the cells' copies (`signoff sim signoff/notch.toml ota_offset --corner tt_0`). The start-up bench takes the lock but not the operating point, because its starts begin from `.ic` at the rails.

