# MOS-resistor quad

The quad is four equal `lsf_mosres` resistors. The direct pair (XDP from INP to OUTP, XDN from INN to OUTN) has its gates on `GD`, and the cross pair (XCP from INN to OUTP, XCN from INP to OUTN) has its gates on `GC`. With the direct gates on VSS and `VC` on the cross gates, the differential conductance is G = gA - gB, and the threshold and even-order terms cancel.

The four strips are stacked from the bottom as XDP, XCP, XCN, XDN. The direct pair and the cross pair then share one centroid, and a linear gradient across the stack shifts the G of both sides by the same amount. Every strip sits in its own n-well, and the wells touch so that they merge into one well on `W`.

## Bench

`bench/quad.sp` holds the outputs at VCM = 0.9 V as a virtual ground would, with the well on VDD and the direct gates on VSS. It prints these figures.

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

None of the quad rows is kept as information only. The sf and fs crossings are not locked corners, so the rows do not see the sf 0 C shortfall below, which stays in `signoff/pending`.

## Results

Each line below is the schematic of `lsf_quad_w0p42_l20_n13`, run with `tclsh bench/run.tcl bench/quad.sp DIR` and the corner options shown. The six locked corners are also run by `signoff run signoff/notch.toml` on the extracted layout.

| run | options | G at 125 mV (nS) | largest G (nS) | (gA + gB) / G | HD3 (%) |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | none | 12.63 | 32.15 | 4.09 | 0.041 |
| ss, 0 C, high passives | `-process ss -temp 0 -res high -cap high` | 11.29 | 19.80 | 2.51 | 0.346 |
| ss, 0 C, low passives | `-process ss -temp 0 -res low -cap low` | 11.29 | 19.80 | 2.51 | 0.346 |
| ss, 0 C, 1.14 V | `-process ss -temp 0 -vdd 1.14` | 11.41 | 20.85 | 2.66 | 0.298 |
| ff, 70 C, high passives, 1.14 V | `-process ff -temp 70 -res high -cap high -vdd 1.14` | 12.42 | 43.72 | 6.04 | 0.014 |
| sf, 0 C | `-process sf -temp 0` | 11.38 | 17.23 | 2.03 | 0.525 |
| fs, 70 C | `-process fs -temp 70` | 11.24 | 41.54 | 6.39 | 0.020 |

The top of the range needs 17.5 nS with 20 pF of high MIM capacitance (125 Hz). The ss corner meets it with 13 % to spare. The sf corner at 0 C reaches only 17.23 nS, which is enough with nominal capacitance (15.7 nS) but not with high capacitance, and its third harmonic of 0.525 % is above the quads' 0.4 % share of the THD budget. Both sf figures are listed in `signoff/pending` until the hand analysis settles VCM, whose increase toward 1.0 V is the lever for both.
