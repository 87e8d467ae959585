# lynslowfilter

lynslowfilter is a library of Magic Tcl layout generators for very-low-frequency MOSFET-C filters on SKY130. We prove it with `lsf_notch`, a fully balanced 100 Hz notch biquad for an optical-sensor front end: it passes a chopped LED signal at 8 to 15 Hz and rejects 100 Hz interference from a 1.2 V supply. The resistors are long triode `pfet_01v8_lvt` devices arranged as balanced four-transistor quads, the capacitors are `cap_mim_m3_1` arrays, and one control voltage `VC` tunes the filter.

Netlists are hand-written SPICE under `netlist/`, benches are ngspice decks under `bench/`, and the layout generators under `layout/` are Magic Tcl.

## Tools

| tool | used for |
| --- | --- |
| Magic with the sky130A technology (`PDK_ROOT`) | layout generation, extraction, DRC |
| netgen | LVS |
| ngspice | benches |
| KLayout | the kit's DRC deck |
| Tcl 8.6 with tcllib | generators, bench runner, tests |
| `signoff` | the project's sign-off |

`signoff` judges what the project builds. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and nothing is released while that list holds a row.

## Use

On a fresh machine, from the top of the repository:

    make        # builds every layout under build/mag and runs the quad bench at tt, 27 C
    make test   # runs the tests, then signoff run signoff/notch.toml

`doc/usage.md` gives the other make targets, the generator run for a cell of any size, the bench runner and the OTA's benches with the includes they share.

## Cells

| cell | contents | ports |
| --- | --- | --- |
| `lsf_mosres_wW_lL_nN` | N `pfet_01v8_lvt` segments of W by L um in series on one diffusion strip, in its own n-well | `A B G W` |
| `lsf_capmim_cA_B_C_sS` | capacitor pairs of A, B and C `cap_mim_m3_1` units of S um a capacitor, common centroid, in a ring of dummy units | `<CAP>_BOT <CAP>_TOP` for each capacitor, `VSS` |
| `lsf_quad_wW_lL_nN` | four equal `lsf_mosres` in a common-centroid stack, inside a p-tap ring on VSS and an n-well ring on VDD | `INP INN OUTP OUTN GD GC W VDD VSS` |
| `lsf_diffpair_wW_lL_fF` | two `nfet_01v8_lvt` devices of F fingers of W by L um in one A B B A row, a dummy at each end, on a p-tap strip | `DA DB GA GB S B` |
| `lsf_mirror_T_wW_lL_aA_bB` | a diode of A fingers and an output of B fingers, `nfet_01v8_lvt` (T = `n`) or `pfet_01v8_lvt` (T = `p`), in one row with a dummy at each end, on its tap strip | `DREF DOUT S B` |
| `lsf_ota` | fully balanced two-stage Miller OTA with common-mode feedback and start-up, from the pair `lsf_diffpair_w2p5_l20_f4`, the bias mirror `lsf_mirror_n_w4_l16_a1_b2` and kit devices; schematic only so far (`netlist/lsf_ota.spice`) | `INP INN OUTP OUTN VCM IBIAS VDD VSS` |


The library builds the quads of 13, 9, 6 and 1 segments of 0.42/20 um, the array `lsf_capmim_c26_12_12_s28p7`, the pairs `lsf_diffpair_w5_l4_f4` and `lsf_diffpair_w2p5_l20_f4` and the mirrors `lsf_mirror_n_w2_l8_a1_b2`, `lsf_mirror_p_w2_l8_a1_b2` and `lsf_mirror_n_w4_l16_a1_b2`. A point in a size is written as `p`, so `lsf_quad_w0p42_l20_n13` is the 13-segment quad.

## CI time

`.ci/run` must end within 45 minutes as clock time on a 2-core machine. The last clean-clone runs on this machine, at the same commit, one pinned to two cores (`taskset -c 0,1 bash .ci/run`) and one to six, took:

| stage | 2 cores (s) | 6 cores (s) |
| --- | --- | --- |
| install, layouts, hand analysis's data | 143 | 139 |
| tests, one process a file (`ota_large.test` bounds it) | 265 | 269 |
| layout checker | 1 | 1 |
| signoff: drc, lvs, pex | 40 | 20 |
| signoff: spec (OTA benches at six corners, 30 offset samples) | 187 | 64 |
| signoff: faults (12) | 126 | 98 |
| whole run | 722 | 570 |

Still to come, estimated on two cores from one run's cost: the biquad's tuned benches with their 0.3 s transients at six corners (three transients of 35 to 150 s of CPU a corner), about 900 s; 40 self-tuned mismatch samples at about 10 s of CPU each, about 200 s; the biquad's faults, about 150 s. That adds to about 33 minutes in all, inside the 45.

## Documents

The design is described in `doc/`: the library's use (`doc/usage.md`), the quad (`doc/quad.md`), the hand sizing (`doc/sizing.md`, generated), the capacitor array and guard rings (`doc/capmim.md`), the input pair (`doc/diffpair.md`), the mirrors (`doc/mirror.md`) and the OTA (`doc/ota.md`). The design review's findings with the state of their tests are in `doc/design_review.rst`.
