# OTA requirements and the design point

Each integrator of the biquad uses one fully balanced two-stage Miller OTA with continuous-time common-mode feedback and a start-up circuit. The OTA is not built yet. This page gives the design point that the OTA is built for, the figures it must meet at every corner loaded by its quads and capacitors, and the headroom of the candidate topology.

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

## Headroom

The hand analysis holds a candidate OTA against the headroom at every corner and crossing (Hand sizing, OTA headroom and offset, from `make otadata`): an `nfet_01v8_lvt` pair of 20/4 um at I1 = 0.25 uA a side with a 4/8 um tail, `pfet_01v8_lvt` loads of 16/16 um whose gates the common-mode feedback drives, `pfet_01v8_lvt` drivers of 40/2 um at I2 = 0.75 uA and `nfet_01v8_lvt` sinks of 2/8 um. Without a level shift the first-stage output sits one driver VSG below VDD, and that VSG is what moves: in weak inversion it runs from 199 mV at fs 70 C to 621 mV at sf 0 C. A high VSG squeezes the input pair's drain, a low one the load's.

| figure | limit | worst | corner |
| --- | --- | --- | --- |
| input pair drain margin, VDS - VDSAT | 50 mV | 84 mV | sf 0 C |
| load margin, VSG5 - VDSAT3 | 50 mV | 70 mV | fs 70 C |
| tail margin | 50 mV | 325 mV | fs 0 C |
| room above VCM | integrator A's need | 229 mV at 1.2 V, 170 mV at 1.14 V | fs 70 C, ff 70 C |
| input offset sigma | 1 mV taken by the budget | 1.00 mV (0.94 mV in 100 fixed-seed mismatch samples) | sf 0 C |

The first candidate, with 2/16 um loads and a 40/1 um driver, failed the load margin at five of thirteen corners (-239 mV at fs 70 C), because the narrow loads need about 0.25 V of VDSAT. A wider or longer driver, other splits of I1 and I2 within the same 2 uA, and an `nfet_03v3_nvt` or `nfet_01v8_lvt` follower between the stages were each tried; none passed both the pair at sf 0 C and the load at fs 70 C. The native follower has a negative VGS (-0.13 to -0.40 V), so it lowers the first-stage output rather than raising it, and the lvt follower raises it past the load's room. Widening the loads to 16 um and lengthening the driver to 2 um passes both. This is the candidate the OTA of the next step starts from, and the hand model's pair VDS agrees with a half circuit of the first stage within 0.1 mV at every corner.

## Figures the OTA must meet

| figure | requirement, loaded, at every corner |
| --- | --- |
| A0 = 1 / Re(1/A) at 100 Hz | 80 dB aimed at; 65.9 dB is the least that keeps the gain lead alone within the 0.2 degree allotment (ff 0 C, Hand sizing, OTA) |
| unity-gain frequency | 200 kHz aimed at; 28.6 kHz is the least for the bandwidth lag |
| phase margin, differential and common-mode loops | 60 degrees or more |
| supply current, CMFB and start-up included | 3 uA or less |
| input offset sigma | about 1 mV, as the candidate gives (the swing budget takes each corner's own) |
| output swing of integrator A, per side | 103 mV at ff 0 C (Hand sizing, Swing of integrator A), against 242 mV of the candidate's room there |
| output swing of integrator B, per side | 94 mV at ff 0 C |

## Output swing

Integrator A carries GQ / G12 = 6/9 of the output in the passband and k = 6/13 of the input at the notch, so a 200 mVpp signal at 10 Hz puts 33 mV a side on it and the design's largest interference, equal to the largest signal (200 mVpp differential at the input), adds 23 mV at the notch. Both OTAs' offsets reach integrator A's output as well, because at DC the quads' self-admittance on each virtual ground works against the feedback: OTA A's with a gain of 2 (GQ / G12) (gA + gB) / G and OTA B's with (1 + GQ / G12) (gA + gB) / G, 9.9 and 12.4 at ff 0 C. The study bench measures both gains at every corner (`offset_a_to_a`, `offset_b_to_a`), and they agree with the hand figures within 1 %. If integrator A clips, the interference no longer cancels at the notch and the signal distorts, while the THD row (10 Hz alone) and the depth row (100 Hz alone) still pass. The two-tone bench of the biquad applies both tones.
