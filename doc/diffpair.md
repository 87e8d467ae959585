# Input pair

`lsf_diffpair_wW_lL_fF` is an input pair of two `nfet_01v8_lvt` devices A and B of F fingers each, every finger W by L um, in one diffusion row. `lsf_diffpair_svt_wW_lL_fF` is the same row of standard-threshold `nfet_01v8` devices. The OTA uses the standard-threshold pair `lsf_diffpair_svt_w5_l4_f4`, because its larger VGS sets the common source lower and leaves the pair more drain-source voltage under the first-stage output, which buys OTA gain (OTA requirements and the design point). The fingers run A B B A, repeated F/2 times, so the built pair with four fingers a device reads A B B A A B B A. Each device is then placed symmetrically about the row centre, and a linear gradient along the row moves A and B alike.

Neighbouring fingers share their diffusion. Where A meets B the shared diffusion is the common source `S`, and two fingers of one device share a drain. The two end fingers keep the outer drains to themselves, so `DA` has three drain columns and `DB` two. Note that this makes the drain junction of A larger: in the built pair, 4.25 um2 against 2.8 um2 (Magic's `ad`), because an end column carries 0.285 um of diffusion for one finger and an inner one 0.28 um for two.

A dummy finger of the same W, L and flavour sits at each end on its own diffusion island, 0.27 um from the row (difftap.3). Its gate, source and drain are tied to `B` through one metal1 block down to the p-tap. The dummies are kept off the row's diffusion because the row ends are drains of A, which must not touch `B`.

## Layout

A p-tap strip on `B` runs under the whole row, dummies included, 0.27 um below the diffusion. Every source and drain column goes down in metal1 to a metal2 track: `S` over the tap, then `DA` and `DB` below it. Every gate has its own poly contact above the row and goes up to a metal2 track, `GA` first and `GB` above it. The ports are labelled on these tracks, and `B` on the left dummy's metal1 block. The row is drawn by `lsf::finger_row`, which the mirror uses too.

The two flavours differ in one Magic device type only. The lvt gate is painted as `nfetlvt`, which carries the LVTN implant, and the standard-threshold gate as plain `nfet` (`nmos` in the `.mag` file), which carries none. Every other shape is the same, so both cells have the same size, ports and wiring.

| port | connects |
| --- | --- |
| `DA` | drains of A |
| `DB` | drains of B |
| `GA` | gates of A |
| `GB` | gates of B |
| `S` | common source |
| `B` | p-tap, dummies |

The netlist lists every finger as its own instance (`XA1` to `XA4`, `XB1` to `XB4`) and the dummies as `XDUMMY1` and `XDUMMY2` with every terminal on `B`.

## Parameters

| parameter | limits | set by |
| --- | --- | --- |
| `flavour` | `lvt` (the default) or `svt` | `nfet_01v8_lvt` or `nfet_01v8` |
| `w` | 0.42 to 14.585 um | narrowest bin of the device; LU.2, every n+ diffusion within 15 um of the centre of a p-tap contact, with the tap along one side only |
| `l` | 0.35 to 20.2 um (`lvt`), 0.27 to 20.2 um (`svt`) | the lvt gate rule of the plan (poly.1b), although the bins start at 0.15 um, or the poly around each gate's own contact (licon.8), although poly.1a allows 0.15 um; longest bin |
| `f` | even, 2 or more | the A B B A order |

The bins are the least `wmin` and `lmin` and the greatest `wmax` and `lmax` over every bin of the device in the kit's `models_fet.spice`, and `tests/prims.test` reads them again from that file. Both devices have the same bins. Each gate has its own contact, and the gate's poly is not widened around it, so a gate shorter than the contact with its 0.05 um poly enclosure on both sides (0.27 um) fails licon.8. The lvt cell's name carries no flavour, and only `svt` is written into a cell name. Sizes are plain decimals on the 5 nm grid and `f` is written in digits. A parameter outside its limits, missing or not written so, or a flavour other than `lvt` and `svt` (`SVT` included), stops the generator with a message naming it, and no `.mag` is left behind.

Magic's full rules flag no LU.2 error even for a 40 um finger, so the width limit rests on the generator alone. Tests `limits-3.1` and `limits-3.5` measure the widest pair's farthest diffusion corner from the tap contacts' centre line, 15.0 um in both flavours.

## Built size

| cell | size (um) | area (um2) | wiring (fF) |
| --- | --- | --- | --- |
| `lsf_diffpair_w5_l4_f4` | 44.4 x 7.9 | 350.8 | 29.8 |
| `lsf_diffpair_svt_w5_l4_f4` | 44.4 x 7.9 | 350.8 | 29.8 |

Both pass DRC, LVS (10 devices and 6 ports) and extraction in `signoff run signoff/notch.toml --only drc,lvs,pex`, and LVS tells the flavours apart: the standard-threshold layout against a netlist of `nfet_01v8_lvt` fails. Run with only the four row cells listed, those checks take about 4, 1 and 1 s. LVS merges parallel fingers and compares their summed W within 1 %, so `tests/prims.test` also extracts each pair and checks each finger's device, W, L, gate and terminals, and counts the fingers of each device.
