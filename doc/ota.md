# The OTA

Each integrator of the biquad uses one `lsf_ota`, a fully balanced two-stage Miller OTA with continuous-time common-mode feedback and a start-up circuit. Its schematic is `netlist/lsf_ota.spice`; its layout is not drawn yet, so signoff holds its rows on the schematic, loaded as integrator A, with the quads and the capacitor array extracted. Every transistor in it is one of the specification's list. This page gives the design point that the OTA is built for, the topology and devices, how the schematic was reached and moved onto the listed transistors, its figures at every corner and crossing, the figures it must meet, and the hand model of its devices.

## Design point

The signal common mode VCM is the block's main trade. The quads want it high, for the top of the tuning range and for linearity while the LED signal is present, and the OTA wants it low, for its input pair's drain voltage and its output swing in 1.2 V. We keep VCM at 0.9 V and take the quads' side of the trade with two other levers:

| lever | choice | what it buys | what it costs |
| --- | --- | --- | --- |
| VCM | 0.9 V | the input pair keeps its drain margin at sf 0 C without a level shift | nothing against the plan |
| resistor wells (`W`) | on VCM instead of VDD | no body bias on the resistor devices, so both pairs gain about 85 mV of overdrive at ss 0 C; the cross pair's overdrive at the lock rises from 64 to 160 mV there (Hand sizing, Tuning range and Linearity under signal, against the plan's figures) | a larger self-admittance (gA + gB) / G, up to 7.4 at the lock; the wells put about 0.5 nA (70 C) and 2.5 pF on the VCM pin, and VCM must come up with VDD, or the resistors' p+ junctions conduct into their wells (the design point's review, DR3-6, from the kit's diode models) |
| dynamic-range scaling of integrator A | k = 6/13: `G12` of 6 segments, C1 of 26 units (43.3 pF) | integrator A's output, its swing budget and `G12`'s signal all fall by k, and so do the gain lead and `G12`'s distributed residual | 28 more MIM units a side pair, an array of 165,926 um2 against the 120,000 um2 allotted |
| level shift between the stages | none | | kept as the next lever if the OTA's own bench shows less drain margin than the hand model |
| output stage | p-channel common-source driver of 100/6 um in weak inversion, so it saturates within about 50 mV of VDD | 230 mV of room above VCM at 1.2 V, 172 mV at 1.14 V (Hand headroom model) | the 40/1 um driver first tried had about 370 nS of gds, which left the first candidate near 67 dB in all (the design point's review, DR3-5), so the driver grew to 80/4 and then 100/6 um |
| input pair and loads | `nfet_01v8_lvt` pair of 10/20 um at 0.25 uA a side, 2 x 16/16 um loads | offset of 0.66 to 0.68 mV sigma (Start-up, swing and offset) | the wide loads take 512 um2 a side |

H(s) is unchanged by the scaling, because every term that holds C1 also holds `G12` or is scaled alike. `Gin`, `G21` and `GQ` keep 13, 13 and 9 segments, and C2 and Cf keep 12 units.

The levers were compared on the biquad study bench `bench/biquad_study.sp` (the real quads and array, ideal amplifiers with the outputs held at VCM, tuned by the 90 degree lock at 100 Hz) and its copy on the plan's elements, `bench/biquad_study_plan.sp`. A 100 mVpp differential pilot at 100 Hz and a 200 mVpp signal at 10 Hz drive the input. Depth is the 100 Hz residue against the pilot times the DC gain, taken from the two-tone run less a run with the signal alone, and 80 and 120 Hz are the sidebands from the quads' G moving at 20 Hz. The first eight rows were run at ss 0 C with high MIM capacitance and the plan's 46.9 fF compensation, with `-params "vcm=... vwell=..."` on either deck before the decks took their present defaults.

| ss 0 C, high MIM | VCM (V) | wells (V) | k | VC at lock (V) | AC depth (dB) | two-tone 100 Hz (dB) | 80 / 120 Hz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| plan | 0.9 | 1.2 | 1 | 0.168 | 48.4 | 32.1 | 37.8 / 39.0 |
| wells on VCM | 0.9 | 0.9 | 1 | 0.157 | 54.2 | 39.0 | 44.8 / 45.8 |
| VCM raised | 1.0 | 1.2 | 1 | 0.130 | 61.0 | 43.2 | 50.2 / 51.2 |
| both | 1.0 | 1.0 | 1 | 0.131 | 58.1 | 47.7 | 56.4 / 57.4 |
| scaled | 0.9 | 1.2 | 6/13 | 0.168 | 53.4 | 40.5 | 44.3 / 46.9 |
| scaled, wells on VCM | 0.9 | 0.9 | 6/13 | 0.157 | 64.6 | 47.3 | 51.7 / 54.4 |
| scaled, VCM raised | 0.95 | 0.95 | 6/13 | 0.142 | 65.0 | 52.0 | 58.4 / 61.1 |
| scaled, VCM raised, wells on VDD | 1.0 | 1.2 | 6/13 | 0.130 | 62.1 | 50.0 | 57.2 / 59.8 |

Raising VCM to 1.0 V reaches the same depth as the chosen point but leaves the input pair no drain margin at sf 0 C unless a level shift is added, whose current must fit in the 3 uA. Scaling alone, or the wells alone, stays near 40 dB. The chosen point (scaled, wells on VCM, VCM = 0.9 V) was then run at every corner and crossing with the deck's defaults (real 26-unit array, no compensation capacitor, as the hand analysis picks), `tclsh bench/run.tcl bench/biquad_study.sp DIR` with the corner's options.

| run | VC at lock (V) | AC depth (dB) | small-pilot transient depth (dB) | two-tone 100 Hz (dB) | 80 / 120 Hz (dB) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 0.127 | 64.4 | 63.1 | 57.8 | 77.6 / 76.8 |
| tt 0 C | 0.116 | 59.2 | 59.4 | 56.7 | 88.6 / 85.8 |
| tt 70 C | 0.144 | 62.4 | 62.8 | 56.2 | 72.3 / 72.9 |
| ss 0 C, high MIM | 0.157 | 49.8 | 49.8 | 51.0 | 51.7 / 54.3 |
| ss 70 C, high MIM | 0.187 | 54.1 | 54.3 | 57.6 | 63.5 / 66.4 |
| ff 0 C, low MIM | 0.090 | 68.4 | 68.8 | 53.6 | 64.8 / 66.0 |
| ff 70 C, low MIM | 0.113 | 69.2 | 71.5 | 54.8 | 65.6 / 66.9 |
| sf 0 C | 0.124 | 49.0 | 49.1 | 43.9 | 46.4 / 49.0 |
| fs 0 C | 0.117 | 72.2 | 72.0 | 52.3 | 62.3 / 63.7 |
| ss 0 C, low MIM | 0.120 | 50.7 | 50.9 | 53.8 | 54.2 / 56.9 |
| ff 70 C, high MIM, 1.14 V | 0.147 | 77.7 | 73.6 | 55.2 | 65.4 / 66.7 |
| plan's elements, ss 0 C, high MIM, `bench/biquad_study_plan.sp` | 0.168 | 48.4 | 48.9 | 32.1 | 37.8 / 39.0 |

The small-pilot transient (10 mVpp, no signal) agrees with AC within 0.3 dB wherever the depth is below 60 dB. Deeper notches differ by up to 4.1 dB, because the quads' distributed lag in the kit's models is not the same just above and just below zero drain-source voltage, which AC sees at one side and the transient at both. The worst two-tone figure is the sf 0 C crossing at 43.9 dB, 3.9 dB above the depth row's 40 dB, with amplifiers that are ideal. The hand analysis gives 44.3 dB there with the budget's 80 dB, 200 kHz OTA (Hand sizing, Linearity under signal), and 44.0 dB with the study's ideal amplifiers, against 43.9 dB in the study (test linearity-8.3).

## Topology

OUTP follows INP. Integrator A therefore takes the virtual ground of its P side on INN, with C1 from OUTP to that node, and so does `bench/ota.sp`.

- First stage: the `nfet_01v8_lvt` pair `lsf_diffpair_w2p5_l20_f4` (4 fingers of 2.5/20 um a side, 10/20 um) at 0.25 uA a side on a 0.5 uA tail. Its loads are `pfet_01v8_lvt`, two of 16/16 um a side, with their gates on the common-mode feedback's node CMC.
- Second stage: `pfet_01v8_lvt` common-source drivers of 100/6 um in weak inversion, and three 4/16 um sinks a side at 0.75 uA. Each side has a Miller capacitor, a 40 x 40 um `cap_mim_m3_1` of about 3.2 pF, from the output to the first-stage output. It runs through a nulling resistor, `res_xhigh_po_0p35` 32 um long (236 kOhm at tt 27 C). The resistor is larger than 1/gm5 (73 kOhm at tt 27 C), so the zero sits in the left half plane, near 300 kHz.
- Common-mode feedback: two `nfet_01v8_lvt` pairs of 0.5/20 um, each on a 4/16 um tail of 0.25 uA, compare OUTP and OUTN with VCM. The output devices' drains meet on the diode CMC, two 16/16 um devices, which the loads mirror 1:1. At balance each load therefore carries its pair device's 0.25 uA. The VCM devices' drains meet on a matching diode, CMR. The loop runs through both stages, and the Miller capacitors compensate it as they do the differential loop. The sense devices are long and narrow, so they sit near strong inversion. Between 0 and 200 mV of swing a side they moved the output common mode by 1.2 mV (a scratch run at ss 0 C with the first OTA, deck not kept).
- Bias: IBIAS sinks 0.25 uA into the diode of `lsf_mirror_n_w4_l16_a1_b2`, whose two output fingers are the tail. Every other current source is a 4/16 um unit on the same gate.
- Start-up: a 0.42/20 um leg from IBIAS and a pfet mirror make a pull-up of about 21 nA on node SU. Two `nfet_01v8_lvt` detectors of 0.42/1 um, one on each output, pull SU low. While both outputs sit below the detectors' threshold, SU rises and pulls both first-stage outputs down through two more 0.42/1 um `nfet_01v8_lvt` devices, which turns the drivers on. In operation SU sits within 0.23 mV of VSS (`startup_node_v` of `bench/ota_margins.sp` at every corner and crossing).

The nulling resistor's value comes from an operating point of the kit's model alone (0.1 V across it, tt 27 C, scratch deck). The 26 um resistor of the first OTA measures 192 kOhm the same way.

## Devices and currents

| group | devices | size (um) | current |
| --- | --- | --- | --- |
| input pair | `lsf_diffpair_w2p5_l20_f4`, `nfet_01v8_lvt` | 4 x 2.5/20 a side, a dummy at each end | 0.25 uA a side |
| tail and bias diode | `lsf_mirror_n_w4_l16_a1_b2`, `nfet_01v8_lvt` | diode 4/16, output 2 x 4/16 | IBIAS 0.25 uA, tail 0.5 uA |
| loads | `pfet_01v8_lvt` | 2 x 16/16 a side | 0.25 uA a side |
| drivers | `pfet_01v8_lvt` | 100/6 a side | 0.75 uA a side |
| sinks | `nfet_01v8_lvt` | 3 x 4/16 a side | 0.75 uA a side |
| Miller capacitors | `cap_mim_m3_1` | 40 x 40 a side | |
| nulling resistors | `res_xhigh_po_0p35` | 0.35 x 32 a side | |
| feedback pairs | `nfet_01v8_lvt` | 0.5/20, four | 0.125 uA each |
| feedback tails | `nfet_01v8_lvt` | 4/16, two | 0.25 uA each |
| diodes CMC and CMR | `pfet_01v8_lvt` | 2 x 16/16 each | 0.25 uA each |
| start-up bias leg, diode and pull-up | `nfet_01v8_lvt`, `pfet_01v8_lvt` | 0.42/20, 1/4, 1/4 | about 21 nA each |
| start-up detectors and pull-downs | `nfet_01v8_lvt` | 0.42/1, four | off in operation |

Every transistor is one of the specification's, and `tests/devices.test` holds every netlist under `netlist/` to that list. The supply current, IBIAS included, is 2.80 to 2.84 uA at every corner and crossing (Figures per corner), and IBIAS is 9 % of it. The gate area is about 4,400 um2 in all, most of it the pfet loads, diodes and drivers, and the Miller capacitors take 3,200 um2. The primitives drawn so far take 1,102 um2 (the pair) and 525 um2 (the bias mirror) (`signoff run signoff/notch.toml --only lvs`, area figures). Two OTAs with rings were allotted 20,000 um2, and the layout of the next step measures against it.

## How the schematic was reached

The first schematic put the candidate of the hand model into a circuit: an `nfet_01v8_lvt` 20/4 um pair, 16/16 um loads, 40/2 um drivers and 2/8 um units. It was run in a scratch copy of the study deck, with `lsf_ota` as integrator A and the study's lock voltage at each corner. Those decks were not kept. A0 was 64.7 dB at fs 70 C and 70.7 dB at sf 0 C. The first-stage output sits one driver VSG below VDD: 0.59 V at sf 0 C and 1.0 V at fs 70 C. The lvt pair's sources sat so high that at sf 0 C its drain-source voltage was 0.13 V and its gds (100 nS) held the first stage to 33 dB. At fs 70 C the loads kept only 0.2 V. Each change below was kept because it helped:

| change | what it bought (scratch runs, eight corners) |
| --- | --- |
| drivers 80/4 um in place of 40/2 um | gds5 from 184 to 110 nS; A0 +1 to 2 dB |
| loads 2 x 16/16 um, sinks stacked | fs 70 C to 67.7 dB |
| `nfet_01v8` pair in place of `nfet_01v8_lvt` | its larger VGS lowers the sources by about 0.1 V; A0 +1 to 8 dB, sf 0 C 78.4 dB, fs 70 C 68.8 dB |
| pair grown to 40/8 um | input noise density at 10 Hz down by 2 (flicker falls with area) after the design point's review found the 20/4 um pair's flicker over budget (DR4-2); A0 +0.2 to 0.7 dB, differential margin -3 to -4 degrees |
| bias on 4/16 um units | output common-mode sigma 6.4 to 3.6 mV in 50 fixed-seed samples at tt 27 C (DR4-4) |
| nulling resistors 10 to 26 um | differential margin at ff 70 C from 57.9 to 69.9 degrees with the extracted quads and array (DR4-5) |

Stronger common-mode sense devices (1/8 and 2/8 um) cut the common-mode sigma to 2.7 and 2.0 mV, but they also raised the common-mode loop's crossover to about 90 kHz and cut its margin to 47 degrees at ff 70 C, so they were not kept.

The standard-threshold pair of the third and fourth rows is not on the specification's list, and the next section undoes it.

## The move to the listed transistors

The specification lists the block's transistors: `nfet_01v8_lvt`, `pfet_01v8_lvt` and, where headroom demands it, `nfet_03v3_nvt`. The first OTA's `nfet_01v8` pair and start-up devices are not on that list (review of the OTA, DR4-8), so the pair went back to `nfet_01v8_lvt` and the start-up devices to `nfet_01v8_lvt` of the same 0.42/1 um. The lvt pair's VGS is about 0.1 V lower at the same current, which lifts the common source and takes that much from the pair's drain-source voltage at sf 0 C, and the kit gives it a larger threshold mismatch (5.456 against 3.356 mV um). We kept the supply at 2.8 uA and looked for the margin in the geometry instead.

Each candidate below was run through `bench/ota.sp` and `bench/ota_swing.sp` with the extracted quads and array: `tclsh bench/run.tcl` on copies of the decks that include the cells signoff extracts (`build/signoff/notch/spec/ota/CORNER/cells.spice`) and the candidate's netlist, at the six corners, tt 27 C and the crossings. The least A0 is over the six corners, with the number of them that converged in brackets; `bench/run.tcl` refuses a run whose operating point needed ngspice's true gmin stepping, and that happened at tt 0 C, ss 0 C or ff 0 C for some candidates. The CM error column includes fs 70 C. Empty cells were not run.

| pair a side | driver | nulling resistor (um) | least A0 (dB) | A0 fs 70 C (dB) | A0 sf 0 C (dB) | least differential margin (deg) | most CM error (mV) | swing ss 0 C (mV) | swing sf 0 C (mV) | OTA A's noise ff 70 C (uVrms) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 20/16 (4 x 5/16) | 80/4 | 26 | 70.7 (5) | 67.2 | 73.0 | 69.4 | 9.2 | 96.6 | 58.8 | 25.1 |
| 10/16 (2 x 5/16) | 80/4 | 26 | 70.8 (5) | 67.0 | 73.8 | 77.0 | 8.5 |  |  | 34.3 |
| 20/20 (4 x 5/20) | 80/4 | 26 | 70.7 (5) | 67.2 | 73.3 | 66.1 | 9.0 |  |  | 24.3 |
| 10/20 (2 x 5/20) | 80/4 | 26 | 70.7 (4) | 66.9 | 74.0 | 75.2 | 8.3 |  |  | 33.1 |
| 10/20 (4 x 2.5/20) | 80/4 | 26 | 70.7 (5) | 66.8 | 74.1 | 75.2 | 8.1 |  |  | 33.0 |
| 20/16 | 80/8 | 26 | 72.5 (5) | 71.4 | 70.7 | 54.9 | 7.7 |  |  | 25.1 |
| 20/16 | 80/6 | 26 | 72.0 (5) | 70.3 | 72.3 | 61.8 | 7.9 |  |  | 25.1 |
| 20/16 | 160/8 | 26 | 72.4 (5) | 69.7 | 74.5 | 48.1 | 8.7 |  |  | 25.1 |
| 20/16, sinks 3 x 5/20 | 80/4 | 26 | 70.8 (5) | 67.6 | 73.0 | 70.3 | 9.1 |  |  | 25.1 |
| 20/16 | 80/6 | 32 | 72.0 (4) | 70.3 | 72.3 | 66.7 | 7.9 | 91.5 | 43.5 | 25.1 |
| 20/16 | 80/6 | 40 | 72.0 (5) | 70.3 | 72.3 | 45.8 | 7.9 |  |  | 25.1 |
| 10/16 (4 x 2.5/16) | 80/6 | 32 | 72.1 (4) | 70.1 | 73.8 | 75.0 | 7.0 | 96.7 | 53.6 | 34.2 |
| 10/20 (4 x 2.5/20) | 80/6 | 32 | 72.2 (5) | 70.1 | 74.0 | 73.3 | 6.8 | 97.2 | 55.1 | 33.0 |
| 10/20 | 80/5 | 30 | 71.6 (4) | 68.9 | 74.2 | 75.4 | 7.2 | 99.0 | 61.6 | 33.0 |
| 10/20 | 60/5 | 32 | 71.8 (4) | 69.8 | 73.3 | 78.7 | 6.7 | 93.2 | 52.9 | 33.0 |
| 10/20 | 100/6 | 32 | 72.0 (4) | 69.3 | 74.7 | 71.3 | 7.2 | 101.8 | 62.0 | 33.0 |
| 10/20 | 120/6 | 32 | 71.9 (4) | 68.6 | 75.2 | 69.3 | 7.7 | 105.2 | 67.6 | 33.0 |
| 6/20 (4 x 1.5/20) | 80/6 | 32 | 71.9 (5) | 69.6 | 74.3 | 78.5 | 6.0 | 99.3 | 59.6 | 44.1 |
| 6/20 | 100/6 | 32 | 71.8 (5) | 68.8 | 74.9 | 76.8 | 6.5 | 103.6 | 66.3 | 44.0 |

The first row is the candidate that a study outside the project proposed (20/16 um pair, lvt start-up devices, the rest unchanged). It holds the six corners, but A0 is 70.7 dB at ff 70 C and 67.2 dB at fs 70 C, and the swing at sf 0 C is 58.8 mV.

The pair's geometry and current density, at 0.25 uA a side, hardly move A0: with the 80/4 um driver every pair from 10/16 to 20/20 um gives 70.7 to 70.8 dB at ff 70 C. A lower W/L raises VGS, which lowers the common source, and the smaller gates raise the differential margin by 6 to 8 degrees and lower the CM error by 1 to 2 mV. The price is flicker noise, which falls with gate area: OTA A's noise at the output rises from 25 to 33 uVrms at 10/20 um and to 44 uVrms at 6/20 um.

A0 at ff 70 C and fs 70 C is set by the second stage and by the loads' room. The first-stage output sits one driver VSG below VDD, and at fs 70 C that VSG is only about 0.2 V, so the loads run near the edge of saturation. A longer driver raises its VSG, which gives the loads room and lowers the driver's own gds: 80/6 um adds 1.4 dB at ff 70 C and 3 dB at fs 70 C. It costs differential margin (the driver's gate sits on the first-stage node), which the 32 um nulling resistor wins back in part (61.8 to 66.7 degrees with the 20/16 um pair), and at sf 0 C, where the driver's VSG is already largest, it squeezes the pair: the 20/16 um pair then swings only 43.5 mV there. Longer sinks (3 x 5/20 um) add 0.2 dB. A 40 um resistor moves the zero too low, and the margin falls to 45.8 degrees at ss 0 C.

The chosen OTA pairs the longer driver with the 10/20 um pair, whose larger VGS gives the pair back its room, and widens the driver to 100/6 um, which lowers the VSG a little at the slow pfet corners. Against the study's candidate it gains 1.4 dB of A0 at ff 70 C and 2.1 dB at fs 70 C, 5 mV of swing at ss 0 C and 3 mV at sf 0 C, 2 degrees of margin and 2 mV of CM error, and loses 8 uVrms of output noise, which the information row `ota_noise_out` shows. The driver's width trades the two crossings against each other: 120/6 um gives 67.6 mV at sf 0 C and 68.6 dB at fs 70 C, 80/6 um gives 55.1 mV and 70.1 dB. No candidate reached both sf 0 C's own swing need and the A0 row at fs 70 C, so both crossings stay listed (Output swing and Figures per corner).

## Figures per corner

The six corners come from `signoff run signoff/notch.toml --only drc,lvs,pex,spec,faults`, which runs `bench/ota.sp` on the extracted quads and array with the OTA's schematic. The crossings and tt 27 C were run through `tclsh bench/run.tcl` on a copy of the bench that includes the same cells (`build/signoff/notch/spec/ota/CORNER/cells.spice`). At ss 0 C 1.14 V that copy's operating point needed ngspice's true gmin stepping after the dynamic one failed, and `bench/run.tcl` refuses any such message, so the figures there are read from its log.

| run | VC at lock (V) | A0 (dB) | crossover (kHz) | differential margin (deg) | CM crossover (kHz) | CM margin (deg) | supply (uA) | CM error (mV) | input noise 10 / 100 Hz (nV/sqrt(Hz)) | OTA A's noise at the output (uVrms) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 0 C (signoff) | 0.1160 | 75.2 | 297 | 83.0 | 50.9 | 76.0 | 2.817 | 4.73 | 443 / 156 | 19.5 |
| tt 70 C (signoff) | 0.1440 | 74.7 | 229 | 80.7 | 43.6 | 73.2 | 2.822 | 5.46 | 477 / 179 | 22.7 |
| ss 0 C, high passives (signoff) | 0.1569 | 76.6 | 390 | 81.4 | 43.9 | 82.7 | 2.801 | 5.87 | 449 / 157 | 11.0 |
| ss 70 C, high passives (signoff) | 0.1873 | 76.5 | 261 | 87.5 | 37.5 | 80.1 | 2.807 | 6.81 | 484 / 181 | 14.2 |
| ff 0 C, low passives (signoff) | 0.0901 | 73.8 | 268 | 74.9 | 58.3 | 68.7 | 2.834 | 4.03 | 437 / 154 | 30.1 |
| ff 70 C, low passives (signoff) | 0.1134 | 72.0 | 221 | 71.3 | 49.9 | 66.2 | 2.837 | 4.87 | 470 / 177 | 33.0 |
| tt 27 C | 0.1270 | 75.1 | 265 | 82.3 | 47.7 | 74.7 | 2.819 | 5.00 | 457 / 165 | 20.8 |
| sf 0 C | 0.1236 | 74.7 | 317 | 81.7 | 51.1 | 77.7 | 2.831 | 4.39 | 444 / 156 | 11.8 |
| fs 0 C | 0.1173 | 73.9 | 278 | 82.1 | 49.5 | 74.2 | 2.803 | 5.40 | 441 / 155 | 25.2 |
| fs 70 C | 0.1451 | 69.3 | 218 | 79.3 | 42.0 | 72.2 | 2.810 | 7.22 | 475 / 178 | 27.4 |
| ss 0 C, high passives, 1.14 V | 0.1569 | 74.8 | 381 | 81.3 | 43.4 | 82.7 | 2.801 | 5.90 | 449 / 157 | 11.0 |
| ff 70 C, low passives, 1.14 V | 0.1134 | 71.1 | 220 | 71.3 | 49.7 | 66.3 | 2.837 | 4.87 | 470 / 177 | 33.0 |
| sf 0 C, 1.14 V | 0.1235 | 68.3 | 294 | 78.9 | 47.6 | 77.8 | 2.831 | 4.58 | 445 / 155 | 11.8 |

Every binding row holds at the six corners with `lsf_ota` as integrator A and an ideal integrator B. As integrator B, whose outputs also drive C2 and Cf, its common-mode margin fails the 60 degree row at tt and ff, at 0 and 70 C. The least A0 is 72.0 dB at ff 70 C, against the row's 70 dB. The least margins are 71.3 degrees (differential) and 66.2 degrees (common mode), both at ff 70 C. At the crossings, A0 is 69.3 dB at fs 70 C, 0.7 dB under the row's 70 dB. This is a crossing miss (`lsf:crossing:ota_a0_fs_70`). There the loads keep 119 mV (Headroom of the schematic), and the quads' self-admittance at the fs 70 C lock is 5.7 times G against 7.4 at ff 0 C, so the gain lead stays inside its allotment down to about 64 dB (DR4-1). OTA A's noise at the output, half of the OTA flicker allotment in power, is missed at ff 0 C and ff 70 C. That row is information only, as the specification's noise row is. The quads' self-admittance lifts the noise gain to 14.7 at ff 70 C. At 1.14 V the OTA loses 0.9 to 1.8 dB of A0 at ss 0 C and ff 70 C and none of its margins. The run at sf 0 C and 1.14 V was added after the review of this OTA (DR6-2): A0 falls to 68.3 dB there, because the pair keeps only 68 mV of VDS - VDSAT, and that crossing is listed (`lsf:crossing:ota_sf_0_low_supply`). The runs at 1.14 V are read from their logs where `bench/run.tcl` refused a gmin-stepping message.

## Headroom of the schematic

VDS - VDSAT of one device of each group, in mV, from `tclsh bench/run.tcl bench/ota_margins.sp DIR CORNER -params "vc=V"` at each corner's lock from the start-up runs below, on the schematic quads and array. The sinks of 0.75 uA hold about 0.8 V and are not listed.

| run | pair | tail | load | driver | feedback pair | feedback tail | diode CMC |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 320 | 273 | 360 | 236 | 290 | 121 | 422 |
| tt 0 C | 286 | 267 | 419 | 240 | 261 | 123 | 478 |
| tt 70 C | 371 | 282 | 267 | 228 | 335 | 117 | 335 |
| ss 0 C, high passives | 222 | 249 | 505 | 242 | 201 | 94 | 562 |
| ss 70 C, high passives | 307 | 264 | 353 | 229 | 275 | 86 | 419 |
| ff 0 C, low passives | 350 | 285 | 334 | 239 | 320 | 151 | 394 |
| ff 70 C, low passives | 436 | 300 | 181 | 226 | 394 | 147 | 251 |
| sf 0 C | 128 | 289 | 560 | 245 | 100 | 149 | 618 |
| fs 0 C | 449 | 245 | 272 | 235 | 426 | 97 | 333 |
| fs 70 C | 535 | 260 | 119 | 222 | 499 | 91 | 190 |
| ss 0 C, high passives, 1.14 V | 162 | 249 | 505 | 182 | 141 | 93 | 562 |
| ff 70 C, low passives, 1.14 V | 375 | 300 | 182 | 166 | 334 | 147 | 251 |
| sf 0 C, 1.14 V | 68 | 288 | 561 | 184 | 40 | 148 | 618 |

The pair's least margin, 128 mV at sf 0 C (68 mV there at 1.14 V), and the load's, 119 mV at fs 70 C, are the two ends of the first-stage output's window. The feedback pair keeps 40 mV at sf 0 C and 1.14 V. The lvt pair keeps 66 mV less at sf 0 C than the first OTA's standard-threshold pair did, and the load keeps 19 mV more at fs 70 C. The driver's margin is the room above VCM for integrator A's upward swing. It is 166 mV at ff 70 C 1.14 V, and Output swing below sets it against the need. The feedback tails keep 86 mV at ss 70 C.

## Hand checks

`tests/ota.test` runs the bench at tt 27 C with the operating point printed, on the schematic quads and array, and compares each kind of figure with a hand figure. Each test also refuses the hand figure doubled and halved.

| figure | bench | hand | window |
| --- | --- | --- | --- |
| crossover | 303.9 kHz | where gm1 / (2 pi f Cc) times C1 / (C1 + virtual ground), with the Miller pair's second pole, the nulling resistor's pole and the zero, reaches unity, 257.2 kHz | 20 % |
| A0 | 75.11 dB | gm1 / (gds1 + gds3) times gm5 / (gds5 + 3 gds6 + G12's load), 75.08 dB | 10 % |
| differential margin | 98.3 degrees | the same poles and zero, 81.5 degrees (77.5 and 70.3 with the resistor doubled and halved); a listed miss | 6 degrees |
| common-mode crossover | 47.7 kHz | the feedback pairs' gm through CMC's mirror over 2 pi Cc, 53.6 kHz | 20 % |
| common-mode margin | 76.2 degrees | the poles of CMC and the Miller pair, 68.6 degrees; a listed miss | lag within 25 % |
| supply | 2.819 uA | 11.168 units of 0.25 uA, 2.792 uA | 5 % |
| common-mode error | 5.00 mV | the mirrors' ratio error over the feedback pairs' gm, 4.92 mV | 20 % |
| input noise | 456.5 nV at 10 Hz | the OTA's own devices summed in the circuit | 2 % |
| OTA A's noise at the output | 20.9 uVrms | a / f + b through the two densities, times the gain straight between 10 and 100 Hz, 20.4 uVrms | 15 % |
| lock | 0.1265 V | the study deck's lock, 0.1268 V | 1 % |

The crossover is taken with two injections in series with the OTA's inputs, a voltage and a current (Middlebrook's method). The pair's gates are only 4 to 6 times the impedance looking back at the crossover, and a voltage alone read the margin 11 to 15 degrees high. The common-mode loop lies wholly inside the OTA, so the bench reads it from the OTA's own VCM pin: H = output common mode / VCM is T / (1 + T). The input noise comes from a twin OTA held at the first one's operating point, because ngspice cannot pick devices by name inside a deck.

With the 32 um resistor the zero (305 kHz by hand) sits at the crossover, and the 100/6 um driver puts 1.43 pF on the first-stage node, so the resistor's pole (472 kHz) and the Miller pair's second pole (707 kHz) are no longer far apart. The crossover estimate therefore solves for unity with all three, which brings it within 18 % of the bench. The margins, taken as three separate lags, read 17 degrees (differential) and 7.6 degrees (common mode) low. Tests `ota-1.3`, `ota-1.4` and `ota-1.6` stay in the suite as listed misses until the hand model solves the three-node network.

## Start-up, swing and offset

`bench/ota_startup.sp`, `bench/ota_swing.sp` and `bench/ota_offset.sp` hold `lsf_ota` in the same circuit as `bench/ota.sp`. ngspice's own start fails on this circuit, and its gmin stepping can land on a state that is no equilibrium. The tables below were made while each deck still swept the supply from 0 V for its starting guess. The decks now take the starting guesses and the checked operating point of the bench includes (Using the library and the benches), and with them the swing at tt 27 C moved by 0.01 mV, signoff's rows at the six corners by 0.01 mV or less, and the first 10 offset samples by under 1 nV. The start-up and swing tables below come from `tclsh bench/run.tcl` on copies of the decks that include the cells signoff extracts, as in Figures per corner. The six corners were also run by `signoff run signoff/notch.toml --only drc,lvs,pex,spec,faults`, and the rows' least figures there are given under Rows.

Start-up: five starts, each run for 20 ms at the lock. Every node of the integrator at VSS; every node at VDD; the drivers off (the first-stage outputs and their diodes at VDD, the rest at VSS); a 100 us ramp of VDD, VCM and IBIAS; and the filter's inputs held at VSS for 5 ms. At every corner and crossing run, every start ends with the common mode within 0.002 mV of the operating point's and the differential output under 0.02 mV. Settling to within 10 mV takes 10 to 46 us from the rails, the drivers-off state and the held inputs, and 94 to 101 us from the ramp.

| run | VC at lock (V) | CM error at 20 ms (mV) | settle from VSS / VDD / drivers off / ramp / held inputs (us) |
| --- | --- | --- | --- |
| tt 27 C | 0.1270 | 5.00 | 13 / 15 / 27 / 95 / 13 |
| tt 0 C | 0.1160 | 4.73 | 14 / 14 / 27 / 96 / 14 |
| tt 70 C | 0.1440 | 5.46 | 13 / 16 / 31 / 101 / 12 |
| ss 0 C, high passives | 0.1568 | 5.87 | 29 / 15 / 32 / 101 / 29 |
| ss 70 C, high passives | 0.1873 | 6.81 | 16 / 18 / 32 / 101 / 16 |
| ff 0 C, low passives | 0.0901 | 4.03 | 16 / 13 / 24 / 96 / 16 |
| ff 70 C, low passives | 0.1134 | 4.87 | 15 / 15 / 22 / 97 / 15 |
| sf 0 C | 0.1236 | 4.39 | 45 / 14 / 37 / 96 / 46 |
| fs 0 C | 0.1173 | 5.40 | 12 / 15 / 26 / 95 / 12 |
| fs 70 C | 0.1451 | 7.22 | 10 / 17 / 28 / 101 / 10 |
| ss 0 C, high passives, 1.14 V | 0.1568 | 5.90 | 37 / 15 / 33 / 97 / 38 |
| ff 70 C, low passives, 1.14 V | 0.1134 | 4.87 | 16 / 16 / 23 / 94 / 16 |

Two planted faults, applied to a copy by signoff's fault check, test the start-up circuit. Without its detectors (`tests/faults/ota_startup_stuck.patch`) SU stays high, and every start ends far from VCM. Without its pull-downs (`tests/faults/ota_no_startup.patch`) every start still reaches the operating point. In this circuit `Gin` and `G21` pull the virtual grounds up from the inputs and from integrator B's outputs, which the ideal amplifier holds at VCM from the first instant, so the input pair conducts on its own. Only the drivers-off start shows that fault, and the row `ota_startup_off_settle` (0.1 ms) catches it. Both faults are caught with the lvt start-up devices (the same signoff run, 12 of 12 faults). A real integrator B may give less help. The biquad's `startup` bench, with both OTAs real, is the test that matters.

Swing of integrator A a side:
- at 20 % gain loss: the offset forced in series with the OTA's input is stepped until A0 = 1 / Re(1/A) at 100 Hz has fallen by 20 %;
- at 1 % HD3: a 10 Hz filter input is raised in steps of 1.2 from 100 mV a side and read over a whole period after 50 ms. The quads make most of this HD3. Where HD3 stayed under 1 % at the top level of 358 mV of input, the swing there is a lower bound.

| run | A0 (dB) | swing at 20 % gain loss (mV) | input at 1 % HD3 (mV a side) | swing at 1 % HD3 (mV) | HD3 there (%) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 75.1 | 119.9 | 336 | 214 | 1.00 |
| tt 0 C | 75.2 | 121.3 | 299 | 190 | 1.00 |
| tt 70 C | 74.7 | 116.0 | 358 | 231 (lower bound) | 0.74 |
| ss 0 C, high passives | 76.6 | 101.8 | 195 | 123 | 1.00 |
| ss 70 C, high passives | 76.5 | 106.7 | 284 | 180 | 1.00 |
| ff 0 C, low passives | 73.8 | 129.4 | 358 | 231 (lower bound) | 0.76 |
| ff 70 C, low passives | 72.0 | 121.2 | 358 | 234 (lower bound) | 0.43 |
| sf 0 C | 74.7 | 62.0 | 156 | 98 | 1.00 |
| fs 0 C | 73.9 | 126.4 | 358 | 233 (lower bound) | 0.50 |
| fs 70 C | 69.3 | 116.9 | 358 | 233 (lower bound) | 0.42 |
| ss 0 C, high passives, 1.14 V | 74.8 | 62.3 | 191 | 121 | 1.00 |
| ff 70 C, low passives, 1.14 V | 71.1 | 77.2 | 331 | 212 (lower bound) | 0.99 |
| sf 0 C, 1.14 V | 68.3 | 29.3 | 132 | 84 | 1.00 |

Integrator A's need a side (Hand sizing, Swing of integrator A) is:
- the signal's 33.3 mV;
- the interference's 23.1 mV;
- 3 sigma of both OTAs' offsets through their gains.

With the offset that the samples below measure (0.675 mV sigma at sf 0 C, the larger of the two runs), the largest need is 88.5 mV at ff 0 C (gains 9.9 and 12.4). The ota_cm_error row's 10 mV of common-mode error comes on top, so the swing rows ask 99 mV, up from the 90 mV that the first OTA's 0.46 mV offset needed. Hand sizing's own table takes the hand model's Pelgrom figure instead (0.745 to 0.770 mV, 9 % above that model's own samples), which gives 91.9 mV at ff 0 C. The 20 % gain-loss swing is the tighter figure:
- It holds 101.8 mV at ss 0 C and more at the other five corners.
- sf 0 C gives 62.0 mV, short of its own need of 73.0 mV (`lsf:crossing:ota_swing_sf_0`).
- ss 0 C at 1.14 V gives 62.3 mV against 73.4 mV, and ff 70 C at 1.14 V 77.2 mV against 93.1 mV (`lsf:crossing:ota_swing_low_supply`).
- sf 0 C at 1.14 V gives 29.3 mV against 73.2 mV (`lsf:crossing:ota_sf_0_low_supply`).

Integrator A's swing margin at each corner and crossing sets the 20 % gain-loss swing against that corner's own need. The need is the signal's 33.3 mV, plus the interference's 23.1 mV, plus 3 sigma of 0.675 mV through both OTAs' offset gains from Hand sizing, Swing of integrator A, plus the corner's own common-mode error from the start-up table. fs 70 C is not a corner of the hand analysis, so it takes fs 0 C's gains, and the 1.14 V runs take those of their corner at 1.2 V.

| run | offset gains A / B | offsets, 3 sigma (mV) | common-mode error (mV) | need (mV) | swing at 20 % gain loss (mV) | margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 6.5 / 8.1 | 21.0 | 5.0 | 82.4 | 119.9 | +37.4 |
| tt 0 C | 6.3 / 7.9 | 20.5 | 4.7 | 81.6 | 121.3 | +39.7 |
| tt 70 C | 6.6 / 8.3 | 21.5 | 5.5 | 83.3 | 116.0 | +32.7 |
| ss 0 C, high passives | 3.4 / 4.3 | 11.1 | 5.9 | 73.4 | 101.8 | +28.4 |
| ss 70 C, high passives | 4.1 / 5.1 | 13.3 | 6.8 | 76.5 | 106.7 | +30.2 |
| ff 0 C, low passives | 9.9 / 12.4 | 32.1 | 4.0 | 92.6 | 129.4 | +36.9 |
| ff 70 C, low passives | 9.8 / 12.3 | 31.8 | 4.9 | 93.1 | 121.2 | +28.1 |
| sf 0 C | 3.8 / 4.7 | 12.2 | 4.4 | 73.0 | 62.0 | -11.0 |
| fs 0 C | 8.2 / 10.3 | 26.7 | 5.4 | 88.5 | 126.4 | +37.9 |
| fs 70 C (fs 0 C's gains) | 8.2 / 10.3 | 26.7 | 7.2 | 90.3 | 116.9 | +26.6 |
| ss 0 C, high passives, 1.14 V | 3.4 / 4.3 | 11.1 | 5.9 | 73.4 | 62.3 | -11.1 |
| ff 70 C, low passives, 1.14 V | 9.8 / 12.3 | 31.8 | 4.9 | 93.1 | 77.2 | -15.9 |
| sf 0 C, 1.14 V (sf 0 C's gains) | 3.8 / 4.7 | 12.2 | 4.6 | 73.2 | 29.3 | -43.9 |

The six corners keep 28 mV or more. The four misses are sf 0 C, where the pair has the least room under the first-stage output, the same corner at 1.14 V, where that room is nearly gone, and the other two runs at 1.14 V, where the driver has the least. The gain falls at about half the headroom VDD - VCM - VDSAT5, not at its end (test `ota_large-1.1`, a listed miss).

Offset: `bench/ota_offset.sp` takes the input offset at VC = 0.13 V, where the offset hardly depends on VC, as Vos = Vout / A - Vin with A from AC at 0.1 Hz. In 100 fixed-seed samples (seeds 1 to 100, each `tclsh bench/run.tcl bench/ota_offset.sp DIR -process tt_mm -temp 0 -seed N`, and the same with `sf_mm`) it is -0.074 mV mean and 0.661 mV sigma at tt 0 C, and -0.073 and 0.675 mV at sf 0 C. Each sample took about 2 s of CPU (`time` over 80 of them, 8 cores). The Pelgrom estimate from the kit's mismatch coefficients is 0.75 mV at tt 27 C: the pair gives 0.386 mV a side, and the loads, 0.481 mV a side referred through gm3 / gm1 = 0.77, give 0.369 mV (test `ota_large-4.8`). signoff's 30 samples at tt 0 C give 0.631 mV sigma. The lvt pair's coefficient is 1.6 times the standard-threshold pair's, and its gate area is 200 um2 a side against 320, which together raise the sigma from the first OTA's 0.45 mV.

## Rows

The OTA's rows in `signoff/notch.toml` are binding. Each stands in `signoff/pending` until the layout exists, and its schematic item passes at the six corners.

| row | limit | why |
| --- | --- | --- |
| `ota_a0` | 70 dB or more | the gain lead alone needs 65.9 dB at ff 0 C (Hand sizing, The OTA's loaded gain and crossover); 4 dB kept |
| `ota_crossover` | 57.2 kHz or more | twice the 28.6 kHz at which the bandwidth lag alone fills the allotment |
| `ota_pm_dm`, `ota_pm_cm` | 60 degrees or more | the plan's margins |
| `ota_supply` | 3 uA or less | the plan's share of the 10 uA |
| `ota_cm_error` | within 10 mV of VCM | the share of integrator A's room above VCM left to it |
| `ota_noise_out` | 28.3 uVrms or less, information | half of the plan's 40 uVrms of OTA flicker, in power |
| `ota_startup_vss`, `_vdd`, `_off`, `_ramp`, `_held` | common mode within 10 mV of VCM at 20 ms | the operating point reached from every start |
| `ota_startup_off_settle` | 0.1 ms or less | the start-up circuit acts: 0.022 to 0.033 ms with it, 0.34 to 2.47 ms without its pull-downs (first OTA) |
| `ota_swing_gain_loss`, `ota_swing_hd3` | 99 mV a side or more | integrator A's largest need, 88.5 mV at ff 0 C, with 10 mV of common-mode error |
| `ota_offset_sigma` | 1 mV or less, 30 fixed-seed samples | the offset that the swing budget first took |

On the extracted quads and array (`signoff run signoff/notch.toml --only drc,lvs,pex,spec,faults`) the least figures at the six corners, as integrator A, are: A0 72.0 dB, crossover 221 kHz and margins 71.3 and 66.2 degrees (all ff 70 C); supply 2.837 uA most (ff 70 C); common-mode error 6.8 mV most, and the same at 20 ms after every start (ss 70 C); drivers-off settling 0.033 ms (ss 70 C); swing 101.8 mV at 20 % gain loss and 123.4 mV at 1 % HD3 (ss 0 C); offset sigma 0.631 mV (tt 0 C, 30 samples).

With this OTA the hand analysis puts a 15.4 fF pair beside `Gin`'s direct pair, from the same input phase, which raises the least depth over the corners from 50.0 to 53.1 dB (Hand sizing, Compensation, from `make sizing`). Without it integrator A's phase error is 0.138 degrees at most (sf 0 C), within the allotment. The pick is the capacitor that gives the largest least depth, so that the compensation bench has two netlists to compare (review of the design, DR5-4).

## Hand headroom model

The hand analysis holds `lsf_ota`'s own devices against the headroom at every corner and crossing (Hand sizing, OTA headroom and offset, from `make otadata`): the 10/20 um pair at I1 = 0.25 uA a side on a 2 x 4/16 um tail, loads of 2 x 16/16 um whose gates the common-mode feedback drives, the 100/6 um driver at I2 = 0.75 uA and sinks of 3 x 4/16 um. The decks' default sizes are read against `netlist/lsf_ota.spice` and the pair's netlist by `tests/ota_model.test`, so the model cannot drift from the schematic unnoticed. Without a level shift the first-stage output sits one driver VSG below VDD, and that VSG is what moves between the corners. A high VSG squeezes the input pair's drain, a low one the load's.

| figure | limit | worst | corner |
| --- | --- | --- | --- |
| input pair drain margin, VDS - VDSAT | 50 mV | 131 mV | sf 0 C |
| load margin, VSG5 - VDSAT3 | 50 mV | 116 mV | fs 70 C |
| tail margin | 50 mV | 243 mV | fs 0 C |
| room above VCM | integrator A's need | 230 mV at 1.2 V, 172 mV at 1.14 V | fs 70 C, ff 70 C |
| input offset sigma | 1 mV taken by the budget | 0.770 mV (0.709 mV in 100 fixed-seed mismatch samples of the deck) | sf 0 C |

The hand model's pair VDS agrees with a half circuit of the first stage within 0.01 mV at every corner, and its margins agree with the schematic's headroom above (128 against 131 mV for the pair at sf 0 C, 119 against 116 mV for the load at fs 70 C). The model was first built for a candidate with a 20/4 um pair and a 40/2 um driver. A 2/16 um load and a 40/1 um driver had failed the load margin at five of thirteen corners (-239 mV at fs 70 C), and an `nfet_03v3_nvt` or `nfet_01v8_lvt` follower between the stages did not pass both ends of the window either: the native follower has a negative VGS (-0.13 to -0.40 V), so it lowers the first-stage output rather than raising it, and the lvt follower raises it past the load's room.

## Output swing

Integrator A carries GQ / G12 = 6/9 of the output in the passband and k = 6/13 of the input at the notch, so a 200 mVpp signal at 10 Hz puts 33 mV a side on it and the design's largest interference, equal to the largest signal (200 mVpp differential at the input), adds 23 mV at the notch. Both OTAs' offsets reach integrator A's output as well, because at DC the quads' self-admittance on each virtual ground works against the feedback: OTA A's with a gain of 2 (GQ / G12) (gA + gB) / G and OTA B's with (1 + GQ / G12) (gA + gB) / G, 9.9 and 12.4 at ff 0 C. The study bench measures both gains at every corner (`offset_a_to_a`, `offset_b_to_a`), and they agree with the hand figures within 1 %. If integrator A clips, the interference no longer cancels at the notch and the signal distorts, while the THD row (10 Hz alone) and the depth row (100 Hz alone) still pass. The two-tone bench of the biquad applies both tones.
