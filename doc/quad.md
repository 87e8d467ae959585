# MOS-resistor quad

The quad is four equal `lsf_mosres` resistors. The direct pair (XDP from INP to OUTP, XDN from INN to OUTN) has its gates on `GD`, and the cross pair (XCP from INN to OUTP, XCN from INP to OUTN) has its gates on `GC`. With the direct gates on VSS and `VC` on the cross gates, the differential conductance is G = gA - gB, and the threshold and even-order terms cancel.

The four strips are stacked from the bottom as XDP, XCP, XCN, XDN. The direct pair and the cross pair then share one centroid, and a linear gradient across the stack shifts the G of both sides by the same amount. Every strip sits in its own n-well, and the wells touch so that they merge into one well on `W`.

## Bench

`bench/quad.sp` holds the outputs at VCM = 0.9 V as a virtual ground would, with the well on VCM as the design point has it (Hand sizing) and the direct gates on VSS. It prints these figures.

| figure | meaning |
| --- | --- |
| `g_NNNmv_ns` | G = (i(OUTP) - i(OUTN)) / v_d at VC = NNN mV, for v_d = 20 mV |
| `g_max_ns` | largest G for VC from 0.05 to 1.2 V, the top of the tuning range |
| `self_NNNmv_ns` | self-admittance gA + gB seen from one output |
| `self_ratio_125mv` | (gA + gB) / G at VC = 0.125 V |
| `hd3_125mv_pct` | third harmonic of the differential current at 140 mV differential amplitude, 10 Hz, VC = 0.125 V |
| `a1`, `b1`, `a3`, `b3` | Fourier integrals behind `hd3_125mv_pct`, over one period |

G is defined as the full differential current over the differential voltage. Taking one side's current instead would halve it, and test `quad-1.1` catches that factor against the 164 nS that one 20 um segment a branch gives at tt, 27 C, VC = 0.125 V.

## Rows

Three rows of our own in `signoff/notch.toml` hold the 13-segment quad on its extracted layout at the six locked corners. Each is binding, so a change that breaks one fails CI, because each guards a figure that the hand analysis builds on.

| row | figure | limit | what it guards |
| --- | --- | --- | --- |
| `quad_g_top` | `g_max_ns` | at least 17.5 nS | the top of the tuning range, 125 Hz with 20 pF of high MIM capacitance |
| `quad_self_ratio` | `self_ratio_125mv` | at most 7 | the load on the OTA, which sets the phase error of integrator A through its loaded gain |
| `quad_hd3` | `hd3_125mv_pct` | at most 0.4 % | the quads' share of the THD budget |

None of the quad rows is kept as information only. The sf and fs crossings are not locked corners, so the rows do not see the fs 70 C figure below, which stays in `signoff/pending`.

## Results

Each line below is the schematic of `lsf_quad_w0p42_l20_n13`, run with `tclsh bench/run.tcl bench/quad.sp DIR` and the corner options shown. The six locked corners are also run by `signoff run signoff/notch.toml` on the extracted layout.

| run | options | G at 125 mV (nS) | largest G (nS) | (gA + gB) / G | HD3 (%) |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | none | 12.44 | 36.61 | 4.89 | 0.003 |
| ss, 0 C, high passives | `-process ss -temp 0 -res high -cap high` | 11.63 | 25.16 | 3.33 | 0.133 |
| ss, 0 C, low passives | `-process ss -temp 0 -res low -cap low` | 11.63 | 25.16 | 3.33 | 0.133 |
| ss, 0 C, 1.14 V | `-process ss -temp 0 -vdd 1.14` | 11.63 | 25.16 | 3.33 | 0.133 |
| ff, 70 C, high passives, 1.14 V | `-process ff -temp 70 -res high -cap high -vdd 1.14` | 12.21 | 46.38 | 6.60 | 0.019 |
| sf, 0 C | `-process sf -temp 0` | 12.77 | 23.93 | 2.75 | 0.301 |
| fs, 0 C | `-process fs -temp 0` | 13.36 | 44.87 | 5.72 | 0.030 |
| fs, 70 C | `-process fs -temp 70` | 10.98 | 44.16 | 7.05 | 0.024 |

With the wells on VCM the resistor devices carry no body bias, so both pairs gain overdrive and the supply no longer enters the quad. The top of the range needs 17.5 nS with 20 pF of high MIM capacitance (125 Hz). The ss corner meets it with 44 % to spare and the sf crossing at 0 C with 37 %, and the sf crossing's third harmonic of 0.301 % is inside the quads' 0.4 % share of the THD budget, where with the wells on VDD it reached only 17.23 nS and 0.525 %. The price is a larger self-admittance: the fs crossing at 70 C has (gA + gB) / G of 7.05 at VC = 0.125 V, past the 7 of the `quad_self_ratio` row, which holds only the locked corners. It stays in `signoff/pending`. The hand analysis budgets the phase with the ratio at each corner's own lock, where the scaling of integrator A cuts the gain lead by 6/13.
