# Capacitor array and guard rings

## Capacitor array

`lsf_capmim_c26_12_12_s28p7` holds the biquad's six capacitors (C1, C2 and Cf, each a P/N pair) as one array of identical `cap_mim_m3_1` units of 28.7 by 28.7 um. Integrator A is scaled for dynamic range by k = 6/13, so C1 is raised by 1/k to 26 units a capacitor while C2 and Cf keep 12. At 2.0 fF/um2 and 0.151 fF/um a unit is 1.665 pF, so C1P and C1N are 43.28 pF each and the other four 19.98 pF. Every count is even, so that each capacitor can be placed point-symmetric about the array's centre.

The 100 capacitor units form a 10 by 10 core inside a complete ring of 44 dummy units, 12 by 12 positions in all, at a pitch of 30.3 um across and 33.1 um up. Rows are counted from the bottom with the ring as row 0, and columns from the west. Each of the six capacitors has, for every unit, a unit of its own at the point reflection through the centre, so each capacitor's centroid sits on the centre and a linear gradient in either direction moves every capacitor alike. This puts each half of a pair on the centre by itself, where a P unit with its N partner at the reflection would centre only the two halves together. P and N alternate along a row, so every unit has its partner beside it. C1 is spread over every row, four or six units at a time, on alternate sides:

       d   d   d   d   d   d   d   d   d   d   d   d
    10 d   C2N C2P C2N C2P C1N C1P C1N C1P C1N C1P d
     9 d   C1N C1P C1N C1P CfN CfP CfN CfP CfN CfP d
     8 d   CfN CfP CfN CfP CfN CfP C1N C1P C1N C1P d
     7 d   C1N C1P C1N C1P C1N C1P C2N C2P C2N C2P d
     6 d   C2N C2P C2N C2P C1N C1P C1N C1P C1N C1P d
     5 d   C1P C1N C1P C1N C1P C1N C2P C2N C2P C2N d
     4 d   C2P C2N C2P C2N C1P C1N C1P C1N C1P C1N d
     3 d   C1P C1N C1P C1N CfP CfN CfP CfN CfP CfN d
     2 d   CfP CfN CfP CfN CfP CfN C1P C1N C1P C1N d
     1 d   C1P C1N C1P C1N C1P C1N C2P C2N C2P C2N d
       d   d   d   d   d   d   d   d   d   d   d   d

Every bottom plate (metal3) connects to the driven side and every top plate (metal4 through the MIM contact) to the summing side, so the bottom-plate parasitic loads an OTA output and not a virtual ground. A lower row takes P's top plate and N's bottom plate north and the other two south, and an upper row the reverse, so each side of a row carries one metal4 and one metal3 bus for each segment in the 4.4 um channel between rows. A row holds at most two segments, because the west segment's buses run west and the east segment's buses run east, and a third segment would need a second bus of the same layer beside it.

The buses drop to metal2 rails on both sides of the array. The six bottom-plate rails lie next to the array, then the `VSS` ring, then the six top-plate rails, so no bottom-plate rail runs beside a top-plate rail. A net with rails on both sides joins them below the array, each join as far below the array as its rails are beside it, so the joins nest without crossing. The ports are labelled on the east rails. Both plates of every dummy are tied to the `VSS` ring. The top-plate contact is a 2 um strip down the middle of each unit rather than full coverage, because Magic counts the metal4 over the metal3 plate inside a unit as coupling that the top plate shields in silicon. With the strip the extraction adds about 10 fF a unit.

| port | connects |
| --- | --- |
| `C1P_BOT`, `C1N_BOT` | bottom plates of C1, to integrator A's outputs |
| `C1P_TOP`, `C1N_TOP` | top plates of C1, to integrator A's virtual grounds |
| `C2P_BOT`, `C2N_BOT` | bottom plates of C2, to the biquad's outputs |
| `C2P_TOP`, `C2N_TOP` | top plates of C2, to integrator B's virtual grounds |
| `CFP_BOT`, `CFN_BOT` | bottom plates of Cf, to the biquad's inputs |
| `CFP_TOP`, `CFN_TOP` | top plates of Cf, to integrator B's virtual grounds |
| `VSS` | both plates of every dummy |

The generator takes the unit counts, one for each capacitor pair and each even (`units {26 12 12}`), and the unit side (1 to 30 um on the 5 nm grid). It chooses the squarest core of an even number of rows and columns, no longer than twice its width, that it can fill with at most two segments a row. The first pair takes an even share of every row of the lower half and one other pair fills the rest of each row, and the upper half is the lower half point-reflected. Of the 40 ways to do this for 26, 12 and 12 units, it keeps the one whose capacitors' second moments about the centre lie nearest the core's own, so a quadratic gradient moves them as nearly alike as the rows allow. Counts that fill whole rows but cannot be spread get one pair a row, so `units {12 12 12}` gives the six-row array of 12 units a capacitor. Counts with neither arrangement are refused. The cell properties `lsf_array_rows`, `lsf_array_columns`, `lsf_unit_pitch_x`, `lsf_unit_pitch_y` and `lsf_unit_side` are read by the layout checker. The netlist is written by `netlist/write_capmim.tcl` from the same planner, and `tests/capmim.test` checks that the committed copy is what it writes.

The array is 400.4 by 414.4 um, 165,926 um2 (`signoff run signoff/notch.toml`, goal `lsf_capmim_c26_12_12_s28p7.area_um2`). That exceeds its allotment of 120,000 um2 by 45,926 um2, or 38.3 %. The 144 unit positions alone take 362.0 by 392.8 um, 142,194 um2, and the rails on three sides and the `VSS` ring add the rest.

### Bench

`bench/capmim.sp` drives each bottom plate in turn at 1 kHz with every other port at AC ground and reads the current of the top plate. It prints each capacitance (`c1p_pf` to `cfn_pf`), the ratios of the pair sums a unit (`c2_over_c1_per_unit` is (C2 / 12) / (C1 / 26), and `cf_over_c1_per_unit` likewise), the pair mismatches (`c1_pair_pct`, `c2_pair_pct`, `cf_pair_pct`) and each top plate's capacitance to every other port (`c1p_top_ff` to `cfn_top_ff`).

| run | C1P, C1N (pF) | C2 and Cf, each (pF) |
| --- | --- | --- |
| schematic, tt, `tclsh bench/run.tcl bench/capmim.sp DIR` | 43.281 | 19.976 |
| schematic, ss 0 C, `-process ss -temp 0 -res high -cap high` | 48.576 | 22.420 |
| schematic, ff 0 C, `-process ff -temp 0 -res low -cap low` | 38.267 | 17.662 |
| schematic, tt, `-res high -cap low` | 38.267 | 17.662 |
| schematic, tt, `-res low -cap high` | 48.576 | 22.420 |
| extracted, tt, `signoff sim signoff/notch.toml capmim --corner tt_0` | 43.544 | 20.096 to 20.098 |

On the extracted array (`signoff sim signoff/notch.toml capmim --corner NAME` at each of the six locked corners) the figures do not change with temperature:

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| `c2_over_c1_per_unit` | 0.99995 | 0.99995 | 0.99994 |
| `cf_over_c1_per_unit` | 1.00003 | 1.00002 | 1.00003 |
| `c1_pair_pct` | 0.00023 % | 0.00020 % | 0.00026 % |
| `cf_pair_pct` | 0.00075 % | 0.00067 % | 0.00084 % |
| `cpl_aout_vgb_ff` | 5.22 fF | 5.22 fF | 5.22 fF |
| `cpl_in_vga_ff` | 5.71 fF | 5.71 fF | 5.71 fF |
| `cpl_out_vga_ff` | 4.72 fF | 4.72 fF | 4.72 fF |

The top plates see 270.5 to 466.2 fF of other capacitance, mostly from the top-plate rails and joins, which run beside one another and the `VSS` ring around three sides of the array. None of it lies between a driven node and a virtual ground. Cf's pair differs most (299.6 against 270.5 fF, 0.15 % of 20 pF), because `CFN_TOP` is the outermost rail and has a neighbour on one side only.

### Rows

Seven rows of our own in `signoff/notch.toml` hold the extracted array at the six locked corners, and all of them are binding. The ratios and pair matching set where the notch's zeros sit against its poles and how well the two halves cancel, and the couplings act in parallel with the quads and take a share of the phase budget at integrator A. One C1P unit drawn as a 28.1 um square moves C1P 0.159 % below C1N at ff 0 C, against 0.158 % by hand, and fails `capmim_c1_pair` (the fault `short_c1p_unit`, `signoff run signoff/notch.toml --only faults`). With 26 units a capacitor, a unit of 28.4 um moves C1P by only 0.08 %, which the row lets pass.

| row | figure | limit | what it guards |
| --- | --- | --- | --- |
| `capmim_c2_ratio` | `c2_over_c1_per_unit` | 0.999 to 1.001 | the pole frequency against the zero |
| `capmim_cf_ratio` | `cf_over_c1_per_unit` | 0.999 to 1.001 | the symmetry of the notch |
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
| `short_c1p_unit` | one C1P unit drawn as a 28.1 um square | row `capmim_c1_pair`, and the checker |
