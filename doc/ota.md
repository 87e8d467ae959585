# The OTA

Each integrator of the biquad uses one `lsf_ota`, a fully balanced two-stage Miller OTA with continuous-time common-mode feedback and a start-up circuit. Its schematic is `netlist/lsf_ota.spice`; its layout is not drawn yet, so signoff holds its rows on the schematic, with the quads and the capacitor array extracted. This page gives the design point that the OTA is built for, the topology and devices, how the schematic was reached, its figures at every corner and crossing, the figures it must meet, and the hand model of the candidate that came before it.

## Design point

The signal common mode VCM is the block's main trade. The quads want it high, for the top of the tuning range and for linearity while the LED signal is present, and the OTA wants it low, for its input pair's drain voltage and its output swing in 1.2 V. We keep VCM at 0.9 V and take the quads' side of the trade with two other levers:

| lever | choice | what it buys | what it costs |
| --- | --- | --- | --- |
| VCM | 0.9 V | the input pair keeps its drain margin at sf 0 C without a level shift | nothing against the plan |
| resistor wells (`W`) | on VCM instead of VDD | no body bias on the resistor devices, so both pairs gain about 85 mV of overdrive at ss 0 C; the cross pair's overdrive at the lock rises from 64 to 160 mV there (Hand sizing, Tuning range and Linearity under signal, against the plan's figures) | a larger self-admittance (gA + gB) / G, up to 7.4 at the lock; the wells put about 0.5 nA (70 C) and 2.5 pF on the VCM pin, and VCM must come up with VDD, or the resistors' p+ junctions conduct into their wells (the design point's review, DR3-6, from the kit's diode models) |
| dynamic-range scaling of integrator A | k = 6/13: `G12` of 6 segments, C1 of 26 units (43.3 pF) | integrator A's output, its swing budget and `G12`'s signal all fall by k, and so do the gain lead and `G12`'s distributed residual | 28 more MIM units a side pair, an array of 165,926 um2 against the 120,000 um2 allotted |
| level shift between the stages | none | | kept as the next lever if the OTA's own bench shows less drain margin than the hand model |
| output stage | p-channel common-source driver of 40/2 um in weak inversion, so it saturates within about 50 mV of VDD | 229 to 247 mV of room above VCM at 1.2 V | the 40/1 um driver first tried had about 370 nS of gds, which left the candidate near 67 dB in all (the design point's review, DR3-5, from the devices' operating points), so the OTA needs more output resistance than this candidate gives |
| input pair and loads | 20/4 um pair at 0.25 uA a side, 16/16 um loads | offset of 0.97 to 1.00 mV sigma | the wide loads take 256 um2 a side |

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

- First stage: the `nfet_01v8` pair `lsf_diffpair_svt_w5_l8_f8` (8 fingers of 5/8 um a side, 40/8 um) at 0.25 uA a side on a 0.5 uA tail. Its loads are `pfet_01v8_lvt`, two of 16/16 um a side, with their gates on the common-mode feedback's node CMC.
- Second stage: `pfet_01v8_lvt` common-source drivers of 80/4 um in weak inversion, and three 4/16 um sinks a side at 0.75 uA. Each side has a Miller capacitor, a 40 x 40 um `cap_mim_m3_1` of about 3.2 pF, from the output to the first-stage output. It runs through a nulling resistor, `res_xhigh_po_0p35` 26 um long (about 148 kOhm). The resistor is larger than 1/gm5, so the zero sits in the left half plane.
- Common-mode feedback: two `nfet_01v8_lvt` pairs of 0.5/20 um, each on a 4/16 um tail of 0.25 uA, compare OUTP and OUTN with VCM. The output devices' drains meet on the diode CMC, two 16/16 um devices, which the loads mirror 1:1. At balance each load therefore carries its pair device's 0.25 uA. The VCM devices' drains meet on a matching diode, CMR. The loop runs through both stages, and the Miller capacitors compensate it as they do the differential loop. The sense devices are long and narrow, so they sit near strong inversion. Between 0 and 200 mV of swing a side they move the output common mode by 1.2 mV (a scratch run at ss 0 C, deck not kept).
- Bias: IBIAS sinks 0.25 uA into the diode of `lsf_mirror_n_w4_l16_a1_b2`, whose two output fingers are the tail. Every other current source is a 4/16 um unit on the same gate.
- Start-up: a 0.42/20 um leg from IBIAS and a pfet mirror make a pull-up of about 21 nA on node SU. Two `nfet_01v8` detectors, one on each output, pull SU low. While both outputs sit below the detectors' threshold, SU rises and pulls both first-stage outputs down through 0.42/1 um `nfet_01v8` devices, which turns the drivers on. In operation SU sits within 0.35 mV of VSS (`startup_node_v` of `bench/ota_margins.sp` at every corner).

## Devices and currents

| group | devices | size (um) | current |
| --- | --- | --- | --- |
| input pair | `lsf_diffpair_svt_w5_l8_f8`, `nfet_01v8` | 8 x 5/8 a side, a dummy at each end | 0.25 uA a side |
| tail and bias diode | `lsf_mirror_n_w4_l16_a1_b2`, `nfet_01v8_lvt` | diode 4/16, output 2 x 4/16 | IBIAS 0.25 uA, tail 0.5 uA |
| loads | `pfet_01v8_lvt` | 2 x 16/16 a side | 0.25 uA a side |
| drivers | `pfet_01v8_lvt` | 80/4 a side | 0.75 uA a side |
| sinks | `nfet_01v8_lvt` | 3 x 4/16 a side | 0.75 uA a side |
| Miller capacitors | `cap_mim_m3_1` | 40 x 40 a side | |
| nulling resistors | `res_xhigh_po_0p35` | 0.35 x 26 a side | |
| feedback pairs | `nfet_01v8_lvt` | 0.5/20, four | 0.125 uA each |
| feedback tails | `nfet_01v8_lvt` | 4/16, two | 0.25 uA each |
| diodes CMC and CMR | `pfet_01v8_lvt` | 2 x 16/16 each | 0.25 uA each |
| start-up bias leg, diode and pull-up | `nfet_01v8_lvt`, `pfet_01v8_lvt` | 0.42/20, 1/4, 1/4 | about 21 nA each |
| start-up detectors and pull-downs | `nfet_01v8` | 0.42/1, four | off in operation |

The supply current, IBIAS included, is 2.80 to 2.84 uA at every corner and crossing (Figures per corner), and IBIAS is 9 % of it. The gate areas are about 3,400 um2 a side of the supply, most of it the pfet loads and diodes, and the Miller capacitors take 3,200 um2. The primitives drawn so far take 1,189 um2 (the pair) and 525 um2 (the bias mirror) (`signoff run signoff/notch.toml --only lvs`, area figures). Two OTAs with rings were allotted 20,000 um2, and the layout of the next step measures against it.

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

## Figures per corner

The six corners come from `signoff run signoff/notch.toml --only spec`, which runs `bench/ota.sp` on the extracted quads and array with the OTA's schematic. The crossings and tt 27 C were run through `tclsh bench/run.tcl` on a copy of the bench that includes the same cells (`build/signoff/notch/spec/ota/tt_0/cells.spice`). At tt 0 C and at ss 0 C 1.14 V that copy's operating point needed ngspice's true gmin stepping after the dynamic one failed, and `bench/run.tcl` refuses any such message. The figures there are read from its log; signoff ran tt 0 C and gave the same figures.

| run | VC at lock (V) | A0 (dB) | crossover (kHz) | differential margin (deg) | CM crossover (kHz) | CM margin (deg) | supply (uA) | CM error (mV) | input noise 10 / 100 Hz (nV/sqrt(Hz)) | OTA A's noise at the output (uVrms) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 0 C (signoff) | 0.1160 | 77.8 | 327 | 82.3 | 50.8 | 74.7 | 2.816 | 4.32 | 553 / 226 | 27.3 |
| tt 70 C (signoff) | 0.1440 | 76.5 | 246 | 79.5 | 43.7 | 72.5 | 2.822 | 5.59 | 605 / 253 | 31.8 |
| ss 0 C, high passives (signoff) | 0.1569 | 79.1 | 385 | 88.5 | 43.8 | 81.0 | 2.800 | 5.55 | 556 / 227 | 15.2 |
| ss 70 C, high passives (signoff) | 0.1873 | 78.3 | 259 | 88.5 | 37.5 | 78.9 | 2.807 | 7.01 | 609 / 254 | 19.7 |
| ff 0 C, low passives (signoff) | 0.0901 | 76.4 | 311 | 72.7 | 58.5 | 68.1 | 2.832 | 3.55 | 550 / 225 | 42.5 |
| ff 70 C, low passives (signoff) | 0.1134 | 73.3 | 248 | 69.9 | 50.1 | 66.0 | 2.837 | 5.04 | 602 / 251 | 46.5 |
| tt 27 C | 0.1270 | 77.5 | 290 | 81.2 | 47.7 | 73.7 | 2.818 | 4.79 | 573 / 236 | 29.0 |
| sf 0 C | 0.1236 | 78.3 | 348 | 82.6 | 51.6 | 76.4 | 2.830 | 3.97 | 552 / 225 | 16.5 |
| fs 0 C | 0.1173 | 76.3 | 311 | 81.3 | 49.5 | 73.2 | 2.802 | 5.04 | 552 / 226 | 35.5 |
| fs 70 C | 0.1449 | 69.0 | 237 | 78.3 | 41.9 | 71.7 | 2.810 | 8.00 | 605 / 252 | 38.5 |
| ss 0 C, high passives, 1.14 V | 0.1569 | 77.4 | 382 | 88.4 | 43.4 | 81.0 | 2.800 | 5.59 | 555 / 226 | 15.2 |
| ff 70 C, low passives, 1.14 V | 0.1134 | 72.1 | 247 | 69.9 | 49.9 | 66.1 | 2.836 | 5.03 | 602 / 251 | 46.5 |

Every binding row holds at the six corners. The least A0 is 73.3 dB at ff 70 C, against the row's 70 dB. The least margins are 69.9 degrees (differential) and 66.0 degrees (common mode), both at ff 70 C. At the crossings, A0 is 69.0 dB at fs 70 C, 1.0 dB under the row's 70 dB. This is a crossing miss (`lsf:crossing:ota_a0_fs_70`). There the loads keep only 0.2 V under the first-stage output, and the quads' self-admittance at the fs 70 C lock is 5.7 times G against 7.4 at ff 0 C. With the review's 5.7 there, the gain lead stays inside its allotment down to about 64 dB (DR4-1). OTA A's noise at the output, half of the OTA flicker allotment in power, is missed at tt 70 C, ff 0 C and ff 70 C. That row is information only, as the specification's noise row is. The cause is the quads' self-admittance, which lifts the noise gain to 14.7 at ff 70 C. At 1.14 V the OTA loses 1.2 to 1.7 dB of A0 and none of its margins.

## Headroom of the schematic

VDS - VDSAT of one device of each group, from `tclsh bench/run.tcl bench/ota_margins.sp DIR CORNER -params "vc=V"` at each corner's lock from `bench/ota.sp` (schematic quads and array). The sinks of 0.75 uA hold about 0.8 V and are not listed.

| run | pair | tail | load | driver | feedback pair | feedback tail | diode CMC |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 381 | 259 | 342 | 238 | 290 | 121 | 422 |
| tt 0 C | 352 | 246 | 402 | 243 | 261 | 123 | 478 |
| tt 70 C | 426 | 279 | 249 | 231 | 335 | 117 | 335 |
| ss 0 C, high passives | 284 | 232 | 488 | 244 | 202 | 93 | 562 |
| ss 70 C, high passives | 356 | 265 | 335 | 232 | 275 | 86 | 419 |
| ff 0 C, low passives | 421 | 259 | 316 | 241 | 320 | 151 | 394 |
| ff 70 C, low passives | 494 | 293 | 163 | 229 | 394 | 147 | 251 |
| sf 0 C | 194 | 268 | 544 | 247 | 100 | 149 | 618 |
| fs 70 C | 589 | 257 | 100 | 224 | 498 | 92 | 190 |
| ss 0 C, high passives, 1.14 V | 223 | 232 | 488 | 184 | 142 | 93 | 562 |
| ff 70 C, low passives, 1.14 V | 434 | 292 | 163 | 169 | 334 | 147 | 251 |

The pair's least margin, 194 mV at sf 0 C, and the load's, 100 mV at fs 70 C, are the two ends of the first-stage output's window. The driver's margin is the room above VCM for integrator A's upward swing. It is 169 mV at ff 70 C 1.14 V, and Output swing below sets it against the need. The feedback tails keep 86 mV at ss 70 C.

## Hand checks

`tests/ota.test` runs the bench at tt 27 C with the operating point printed, and compares each kind of figure with a hand figure. Each test also refuses the hand figure doubled and halved.

| figure | bench | hand | window |
| --- | --- | --- | --- |
| crossover | 330.7 kHz | gm1 / (2 pi Cc) times C1 / (C1 + virtual ground), 288.1 kHz | 20 % |
| A0 | 77.47 dB | gm1 / (gds1 + gds3) times gm5 / (gds5 + 3 gds6 + G12's load), 77.43 dB | 10 % |
| differential margin | 95.0 degrees | the Miller pair's second pole, the nulling resistor's pole and the zero, 91.3 degrees (104.6 and 71.6 with the resistor doubled and halved) | 6 degrees |
| common-mode crossover | 47.7 kHz | the feedback pairs' gm through CMC's mirror over 2 pi Cc, 53.6 kHz | 20 % |
| common-mode margin | 74.9 degrees | the poles of CMC and the Miller pair, 70.4 degrees | lag within 25 % |
| supply | 2.818 uA | 11.168 units of 0.25 uA, 2.792 uA | 5 % |
| common-mode error | 4.79 mV | the mirrors' ratio error over the feedback pairs' gm, 4.71 mV | 20 % |
| input noise | 572.6 nV at 10 Hz | the OTA's own devices summed in the circuit, 572.6 nV | 2 % |
| OTA A's noise at the output | 29.2 uVrms | a / f + b through the two densities, times the gain straight between 10 and 100 Hz, 26.9 uVrms | 15 % |
| lock | 0.1265 V | the study deck's lock, 0.1268 V | 1 % |

The crossover is taken with two injections in series with the OTA's inputs, a voltage and a current (Middlebrook's method). The pair's gates are only 4 to 6 times the impedance looking back at the crossover, and a voltage alone read the margin 11 to 15 degrees high. The common-mode loop lies wholly inside the OTA, so the bench reads it from the OTA's own VCM pin: H = output common mode / VCM is T / (1 + T). The input noise comes from a twin OTA held at the first one's operating point, because ngspice cannot pick devices by name inside a deck.

## Start-up, swing and offset

`bench/ota_startup.sp`, `bench/ota_swing.sp` and `bench/ota_offset.sp` hold `lsf_ota` in the same circuit as `bench/ota.sp`. ngspice's own start fails on this circuit, and its gmin stepping can land on a state that is no equilibrium. So each deck first sweeps the supply from 0 V and takes the end values as its starting guess. The figures below come from `tclsh bench/run.tcl` on the schematic quads and array. The six corners were also run by `signoff run signoff/notch.toml --only spec` on the extracted quads and array, and the rows' least figures there are given under Rows.

Start-up: five starts, each run for 20 ms at the lock. Every node of the integrator at VSS; every node at VDD; the drivers off (the first-stage outputs and their diodes at VDD, the rest at VSS); a 100 us ramp of VDD, VCM and IBIAS; and the filter's inputs held at VSS for 5 ms. At every corner and crossing run, every start ends with the common mode within 0.01 mV of the operating point's and the differential output under 1 nV. Settling to within 10 mV takes 10 to 31 us from the rails, the drivers-off state and the held inputs, and 94 to 101 us from the ramp.

| run | VC at lock (V) | CM error at 20 ms (mV) | settle from VSS / VDD / drivers off / ramp / held inputs (us) |
| --- | --- | --- | --- |
| tt 27 C | 0.1265 | 4.79 | 12 / 14 / 26 / 97 / 12 |
| tt 0 C | 0.1156 | 4.32 | 13 / 14 / 26 / 95 / 13 |
| tt 70 C | 0.1434 | 5.59 | 11 / 16 / 26 / 101 / 11 |
| ss 0 C, high passives | 0.1563 | 5.55 | 17 / 15 / 31 / 100 / 17 |
| ss 70 C, high passives | 0.1866 | 7.02 | 14 / 18 / 31 / 101 / 14 |
| ff 0 C, low passives | 0.0897 | 3.55 | 16 / 13 / 22 / 94 / 16 |
| ff 70 C, low passives | 0.1129 | 5.03 | 15 / 14 / 22 / 97 / 15 |
| sf 0 C | 0.1231 | 3.97 | 20 / 14 / 30 / 97 / 20 |
| fs 0 C | 0.1169 | 5.04 | 11 / 14 / 24 / 98 / 11 |
| fs 70 C | 0.1444 | 8.00 | 10 / 16 / 22 / 101 / 11 |
| ss 0 C, high passives, 1.14 V | 0.1563 | 5.59 | 17 / 15 / 31 / 97 / 17 |
| ff 70 C, low passives, 1.14 V | 0.1129 | 5.03 | 16 / 15 / 22 / 96 / 16 |

Two planted faults, applied to a copy by signoff's fault check, test the start-up circuit. Without its detectors (`tests/faults/ota_startup_stuck.patch`) SU stays high, and every start ends 299 mV from VCM. Without its pull-downs (`tests/faults/ota_no_startup.patch`) every start still reaches the operating point. In this circuit `Gin` and `G21` pull the virtual grounds up from the inputs and from integrator B's outputs, which the ideal amplifier holds at VCM from the first instant, so the input pair conducts on its own. Only the drivers-off start shows that fault: it takes 0.34 to 2.47 ms instead of 0.022 to 0.031 ms. The row `ota_startup_off_settle` (0.1 ms) catches it at every corner. A real integrator B may give less help. The biquad's `startup` bench, with both OTAs real, is the test that matters.

Swing of integrator A a side:
- at 20 % gain loss: the offset forced in series with the OTA's input is stepped until A0 = 1 / Re(1/A) at 100 Hz has fallen by 20 %;
- at 1 % HD3: a 10 Hz filter input is raised in steps of 1.2 from 100 mV a side and read over a whole period after 50 ms. The quads make most of this HD3: with a near-ideal stand-in OTA, 1 % comes at 110 mV (sf 0 C) and 135 mV (ss 0 C), against 100 and 124 mV with `lsf_ota`. Where HD3 stayed under 1 % at the top level of 358 mV of input, the swing there is a lower bound.

| run | A0 (dB) | swing at 20 % gain loss (mV) | input at 1 % HD3 (mV a side) | swing at 1 % HD3 (mV) | HD3 there (%) |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 77.5 | 115.0 | 340 | 217 | 1.00 |
| tt 0 C | 77.8 | 117.5 | 302 | 193 | 1.00 |
| tt 70 C | 76.5 | 110.5 | 358 | 231 (lower bound) | 0.71 |
| ss 0 C, high passives | 79.0 | 104.7 | 196 | 124 | 1.00 |
| ss 70 C, high passives | 78.2 | 102.4 | 285 | 181 | 1.00 |
| ff 0 C, low passives | 76.5 | 124.0 | 358 | 232 (lower bound) | 0.66 |
| ff 70 C, low passives | 73.3 | 115.7 | 358 | 234 (lower bound) | 0.39 |
| sf 0 C | 78.3 | 86.3 | 158 | 100 | 1.00 |
| fs 0 C | 76.3 | 120.4 | 358 | 234 (lower bound) | 0.43 |
| fs 70 C | 69.0 | 111.7 | 358 | 233 (lower bound) | 0.41 |
| ss 0 C, high passives, 1.14 V | 77.4 | 67.6 | 193 | 122 | 1.00 |
| ff 70 C, low passives, 1.14 V | 72.1 | 74.6 | 342 | 219 | 0.99 |

Integrator A's need a side (Hand sizing, Swing of integrator A) is:
- the signal's 33.3 mV;
- the interference's 23.1 mV;
- 3 sigma of both OTAs' offsets through their gains.

With the offset that the samples below measure (0.46 mV sigma), the largest need is 78.3 mV at ff 0 C (gains 9.9 and 12.4). The ota_cm_error row's 10 mV of common-mode error comes on top, 88 mV in all, so the swing rows ask 90 mV. Hand sizing's own table still takes the candidate's offset of about 1 mV, which gives 103 mV. The 20 % gain-loss swing is the tighter figure:
- It holds 102.4 mV at ss 70 C and more at the six corners.
- sf 0 C gives 86.3 mV. That is short of the row but 17 mV over sf 0 C's own need, about 69 mV.
- ff 70 C at 1.14 V gives 74.6 mV, short of its own need of about 83 mV. ss 0 C at 1.14 V gives 67.6 mV against its own need of about 70 mV. Both crossings are misses (`lsf:crossing:ota_swing_low_supply`).

Integrator A's swing margin at each corner and crossing sets the 20 % gain-loss swing against that corner's own need. The need is the signal's 33.3 mV, plus the interference's 23.1 mV, plus 3 sigma of 0.46 mV through both OTAs' offset gains from Hand sizing, Swing of integrator A, plus the corner's own common-mode error from the start-up table. fs 70 C is not a corner of the hand analysis, so it takes fs 0 C's gains, and the 1.14 V runs take those of their corner at 1.2 V.

| run | offset gains A / B | offsets, 3 sigma (mV) | common-mode error (mV) | need (mV) | swing at 20 % gain loss (mV) | margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt 27 C | 6.5 / 8.1 | 14.3 | 4.8 | 75.5 | 115.0 | +39.5 |
| tt 0 C | 6.3 / 7.9 | 13.9 | 4.3 | 74.7 | 117.5 | +42.8 |
| tt 70 C | 6.6 / 8.3 | 14.6 | 5.6 | 76.6 | 110.5 | +33.9 |
| ss 0 C, high passives | 3.4 / 4.3 | 7.6 | 5.5 | 69.5 | 104.7 | +35.2 |
| ss 70 C, high passives | 4.1 / 5.1 | 9.0 | 7.0 | 72.5 | 102.4 | +29.9 |
| ff 0 C, low passives | 9.9 / 12.4 | 21.9 | 3.5 | 81.8 | 124.0 | +42.2 |
| ff 70 C, low passives | 9.8 / 12.3 | 21.7 | 5.0 | 83.1 | 115.7 | +32.6 |
| sf 0 C | 3.8 / 4.7 | 8.3 | 4.0 | 68.7 | 86.3 | +17.6 |
| fs 0 C | 8.2 / 10.3 | 18.2 | 5.0 | 79.6 | 120.4 | +40.8 |
| fs 70 C (fs 0 C's gains) | 8.2 / 10.3 | 18.2 | 8.0 | 82.6 | 111.7 | +29.1 |
| ss 0 C, high passives, 1.14 V | 3.4 / 4.3 | 7.6 | 5.6 | 69.6 | 67.6 | -2.0 |
| ff 70 C, low passives, 1.14 V | 9.8 / 12.3 | 21.7 | 5.0 | 83.1 | 74.6 | -8.5 |

The gain falls at about half the headroom VDD - VCM - VDSAT5, not at its end (test `ota_large-1.1`, a listed miss). The 80/4 um driver's gds is already 2.6 times its value at VDD - VCM when its VSD is down to 179 mV.

Offset: `bench/ota_offset.sp` takes the input offset at VC = 0.13 V, where the offset hardly depends on VC, as Vos = Vout / A - Vin with A from AC at 0.1 Hz. In 100 fixed-seed samples through `bench/samples.tcl` (`make ota-offset`) it is -0.075 mV mean and 0.450 mV sigma at tt 27 C, and -0.077 and 0.460 mV at sf 0 C. The Pelgrom estimate from the kit's mismatch coefficients is 0.505 and 0.511 mV: the pair gives 0.269 mV, and the loads, referred through gm3 / gm1 = 0.63, give most of the rest. signoff's 30 samples at tt 0 C give 0.408 mV sigma.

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
| `ota_startup_off_settle` | 0.1 ms or less | the start-up circuit acts: 0.022 to 0.031 ms with it, 0.34 to 2.47 ms without its pull-downs |
| `ota_swing_gain_loss`, `ota_swing_hd3` | 90 mV a side or more | integrator A's largest need, 78.3 mV at ff 0 C, with 10 mV of common-mode error |
| `ota_offset_sigma` | 1 mV or less, 30 fixed-seed samples | the offset that the swing budget first took |

On the extracted quads and array (`signoff run signoff/notch.toml --only spec`) the least figures at the six corners are: start-up common-mode error 7.0 mV (ss 70 C); drivers-off settling 0.031 ms (ss 0 C); swing 102.6 mV at 20 % gain loss (ss 70 C) and 124.0 mV at 1 % HD3 (ss 0 C); offset sigma 0.408 mV (tt 0 C, 30 samples).

With this OTA the hand analysis puts no compensation capacitor beside `Gin`: integrator A's phase error is 0.146 degrees at most (sf 0 C), and the least depth at the lock is 49.6 dB (Hand sizing, Compensation, from `make otabench`).

## Hand headroom model of the candidate

Before the schematic, the hand analysis held a candidate OTA against the headroom at every corner and crossing (Hand sizing, OTA headroom and offset, from `make otadata`): an `nfet_01v8_lvt` pair of 20/4 um at I1 = 0.25 uA a side with a 4/8 um tail, `pfet_01v8_lvt` loads of 16/16 um whose gates the common-mode feedback drives, `pfet_01v8_lvt` drivers of 40/2 um at I2 = 0.75 uA and `nfet_01v8_lvt` sinks of 2/8 um. Without a level shift the first-stage output sits one driver VSG below VDD, and that VSG is what moves: in weak inversion it runs from 199 mV at fs 70 C to 621 mV at sf 0 C. A high VSG squeezes the input pair's drain, a low one the load's.

| figure | limit | worst | corner |
| --- | --- | --- | --- |
| input pair drain margin, VDS - VDSAT | 50 mV | 84 mV | sf 0 C |
| load margin, VSG5 - VDSAT3 | 50 mV | 70 mV | fs 70 C |
| tail margin | 50 mV | 325 mV | fs 0 C |
| room above VCM | integrator A's need | 229 mV at 1.2 V, 170 mV at 1.14 V | fs 70 C, ff 70 C |
| input offset sigma | 1 mV taken by the budget | 1.00 mV (0.94 mV in 100 fixed-seed mismatch samples) | sf 0 C |

The first candidate, with 2/16 um loads and a 40/1 um driver, failed the load margin at five of thirteen corners (-239 mV at fs 70 C), because the narrow loads need about 0.25 V of VDSAT. A wider or longer driver, other splits of I1 and I2 within the same 2 uA, and an `nfet_03v3_nvt` or `nfet_01v8_lvt` follower between the stages were each tried; none passed both the pair at sf 0 C and the load at fs 70 C. The native follower has a negative VGS (-0.13 to -0.40 V), so it lowers the first-stage output rather than raising it, and the lvt follower raises it past the load's room. Widening the loads to 16 um and lengthening the driver to 2 um passes both. The schematic started from this candidate, and the hand model's pair VDS agrees with a half circuit of the first stage within 0.1 mV at every corner. The hand model still describes the candidate (an `nfet_01v8_lvt` pair of 20/4 um, 16/16 um loads, a 40/2 um driver); the drawn OTA's margins are in Headroom of the schematic above.

## Output swing

Integrator A carries GQ / G12 = 6/9 of the output in the passband and k = 6/13 of the input at the notch, so a 200 mVpp signal at 10 Hz puts 33 mV a side on it and the design's largest interference, equal to the largest signal (200 mVpp differential at the input), adds 23 mV at the notch. Both OTAs' offsets reach integrator A's output as well, because at DC the quads' self-admittance on each virtual ground works against the feedback: OTA A's with a gain of 2 (GQ / G12) (gA + gB) / G and OTA B's with (1 + GQ / G12) (gA + gB) / G, 9.9 and 12.4 at ff 0 C. The study bench measures both gains at every corner (`offset_a_to_a`, `offset_b_to_a`), and they agree with the hand figures within 1 %. If integrator A clips, the interference no longer cancels at the notch and the signal distorts, while the THD row (10 Hz alone) and the depth row (100 Hz alone) still pass. The two-tone bench of the biquad applies both tones.
