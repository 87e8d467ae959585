# Capacitor array and guard rings

## Capacitor array

`lsf_capmim_c6_u12_s28p7` holds the biquad's six 20 pF capacitors (C1, C2 and Cf, each a P/N pair) as one array of identical `cap_mim_m3_1` units of 28.7 by 28.7 um. Each capacitor takes 12 units, because an even unit count lets every capacitor share the array's centre exactly. The plan's 11 units of 30 um cannot, since an odd count has no point-symmetric placement in an array without a centre cell. At 2.0 fF/um2 and 0.151 fF/um a unit is 1.665 pF, so a capacitor is 19.98 pF.

The core is 6 rows by 12 columns inside a complete ring of 40 dummy units, 8 by 14 positions in all, at a pitch of 30.3 um across and 33.1 um up. Rows pair up about the centre: C1 in rows 1 and 6, C2 in rows 2 and 5 and Cf in rows 3 and 4, counted from the bottom with the ring as row 0. P and N alternate along a row, and the second row of each pair is the first one point-reflected. A linear gradient in either direction then moves every capacitor alike.

Every bottom plate (metal3) connects to the driven side and every top plate (metal4 through the MIM contact) to the summing side, so the bottom-plate parasitic loads an OTA output and not a virtual ground. Each row's plates join metal3 and metal4 buses in the 4.4 um channels between rows, and the buses run east to metal2 rails that carry the ports. Both plates of every dummy are tied to `VSS`. The top-plate contact is a 2 um strip down the middle of each unit rather than full coverage, because Magic counts the metal4 over the metal3 plate inside a unit as coupling that the top plate shields in silicon. With the strip the extraction adds about 0.12 pF a capacitor instead of 0.85 pF.

| port | connects |
| --- | --- |
| `C1P_BOT`, `C1N_BOT` | bottom plates of C1, to integrator A's outputs |
| `C1P_TOP`, `C1N_TOP` | top plates of C1, to integrator A's virtual grounds |
| `C2P_BOT`, `C2N_BOT` | bottom plates of C2, to the biquad's outputs |
| `C2P_TOP`, `C2N_TOP` | top plates of C2, to integrator B's virtual grounds |
| `CFP_BOT`, `CFN_BOT` | bottom plates of Cf, to the biquad's inputs |
| `CFP_TOP`, `CFN_TOP` | top plates of Cf, to integrator B's virtual grounds |
| `VSS` | both plates of every dummy |

The generator takes the capacitor count (even), the units per capacitor (even) and the unit side (1 to 30 um on the 5 nm grid) as parameters. It writes the cell properties `lsf_array_rows`, `lsf_array_columns`, `lsf_unit_pitch_x`, `lsf_unit_pitch_y` and `lsf_unit_side`, which the layout checker reads.

The array is 444.2 by 265.2 um, 117,802 um2, which is 1.8 % under its allotment of 120,000 um2 (`signoff run signoff/notch.toml`, goal `lsf_capmim_c6_u12_s28p7.area_um2`).

### Bench

`bench/capmim.sp` drives each bottom plate in turn at 1 kHz with every other port at AC ground and reads the current of the top plate. It prints each capacitance (`c1p_pf` to `cfn_pf`), the ratios of the pair sums (`c2_over_c1`, `cf_over_c1`), the pair mismatches (`c1_pair_pct`, `c2_pair_pct`, `cf_pair_pct`) and each top plate's capacitance to every other port (`c1p_top_ff` to `cfn_top_ff`).

| run | each capacitor (pF) |
| --- | --- |
| schematic, tt, `tclsh bench/run.tcl bench/capmim.sp DIR` | 19.976 |
| schematic, ss 0 C, `-process ss -temp 0 -res high -cap high` | 22.420 |
| schematic, ff 0 C, `-process ff -temp 0 -res low -cap low` | 17.662 |
| schematic, tt, `-res high -cap low` | 17.662 |
| schematic, tt, `-res low -cap high` | 22.420 |
| extracted, tt, `signoff sim signoff/notch.toml capmim --corner tt_0` | 20.099 |

On the extracted array every ratio is 1 and every pair mismatch is under 0.0013 % at all six corners (`signoff run signoff/notch.toml`). The top plates see 103.8 to 148.3 fF of other capacitance, and Cf's pair differs most (103.8 against 138.5 fF, 0.17 % of 20 pF).

### Rows

Seven rows of our own in `signoff/notch.toml` hold the extracted array at the six locked corners, and all of them are binding. The ratios and pair matching set where the notch's zeros sit against its poles and how well the two halves cancel, and the couplings act in parallel with the quads and take a share of the phase budget at integrator A. One C1P unit drawn as a 28.4 um square moves C1P 0.172 % below C1N at ff 0 C, against 0.173 % by hand, and fails `capmim_c1_pair` (the fault `short_c1p_unit`, `signoff run signoff/notch.toml --only faults`).

| row | figure | limit | what it guards |
| --- | --- | --- | --- |
| `capmim_c2_ratio` | `c2_over_c1` | 0.999 to 1.001 | the pole frequency against the zero |
| `capmim_cf_ratio` | `cf_over_c1` | 0.999 to 1.001 | the symmetry of the notch |
| `capmim_c1_pair` | `c1_pair_pct` | -0.1 to 0.1 % | C1P against C1N |
| `capmim_cf_pair` | `cf_pair_pct` | -0.1 to 0.1 % | CFP against CFN |
| `capmim_cpl_aout_vgb` | `cpl_aout_vgb_ff` | at most 17 fF | coupling in parallel with G12 |
| `capmim_cpl_in_vga` | `cpl_in_vga_ff` | at most 17 fF | coupling in parallel with Gin |
| `capmim_cpl_out_vga` | `cpl_out_vga_ff` | at most 17 fF | coupling in parallel with G21 |

None of the array rows is kept as information only. The bench also prints `c2_pair_pct` and each top plate's capacitance to the other ports, which no row judges.

## Guard rings

`lsf::guardring` draws a closed p-tap ring on `VSS` 0.27 um outside a given box and a closed n-well ring with its n+ tap on `VDD` 1.27 um outside that, 2.11 um a side in all. Every quad is drawn inside one. The quad's own n-well stays on `W`, apart from the ring's `VDD`, so the resistor wells can later be biased below VDD.

| cell | size (um) | area (um2) |
| --- | --- | --- |
| `lsf_quad_w0p42_l20_n13` | 272.67 x 10.94 | 2,983 |
| `lsf_quad_w0p42_l20_n9` | 191.67 x 10.94 | 2,097 |
| `lsf_quad_w0p42_l20_n1` | 29.67 x 10.94 | 325 |

The biquad's four quads take 11,046 um2 against their allotment of 20,000 um2.

## Layout checker

`make check-layout` runs `check/check_layout.tcl` in Magic on every cell that carries a guard ring or a dummy ring. For a quad it finds the core from the devices and the wiring up to metal1 that touches them, and checks that the p-tap ring and the n-well ring each close around it. It then checks that each ring is tied to its rail. From every `VSS` label Magic traces the net on the label's layer, and the whole p-tap ring must lie on it. From every `VDD` label the whole n-well ring and its n+ tap must. A label on no paint, a ring without its contacts or a stray piece of tap on no net fails. This matters because the quad's schematic has no device on `VDD` or `VSS`, so LVS compares two empty nets and passes a ring that is tied to nothing.

For the array it checks that every unit, dummies included, is a full square of the declared side, and that every position of the declared array holds a unit on the declared pitch, the ring included. Any failure prints one line naming the cell and the ring, for example `error: lsf_quad_w0p42_l20_n13: p-tap guard ring is not closed`, and the run fails. A missing or unreadable layout or a missing property fails too.

These planted faults guard the rings and the array (`signoff run signoff/notch.toml --only faults`). In copies with each fault applied, `signoff run signoff/notch.toml --only drc,lvs` passes DRC and LVS for the ones caught by the checker alone.

| fault | planted change | caught by |
| --- | --- | --- |
| `no_guard_ring` | the quad's guard rings left out | checker, and LVS of the quad, whose `VDD` and `VSS` ports lose their labels |
| `ptap_ring_gap` | a 1 um gap in the p-tap ring, still one piece of `VSS` | checker alone |
| `floating_vss_label` | the `VSS` label 3 um below the p-tap ring, on no paint | checker alone |
| `ptap_ring_no_licon` | the p-tap ring without its licon contacts | checker alone |
| `merged_ring_well` | the quad's well merged into the n-well ring | LVS of the quad, which sees `W` and `VDD` shorted |
| `no_dummy_ring` | the dummy ring left out of the array, whose shorted dummies drop out of LVS | checker alone |
| `narrow_dummy` | one dummy drawn 20 um wide about its centre | checker alone |
| `short_c1p_unit` | one C1P unit drawn as a 28.4 um square | row `capmim_c1_pair`, and the checker |
