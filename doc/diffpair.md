# Input pair

`lsf_diffpair_wW_lL_fF` is an input pair of two `nfet_01v8_lvt` devices A and B of F fingers each, every finger W by L um, in one diffusion row. The fingers run A B B A, repeated F/2 times, so a pair with four fingers a device reads A B B A A B B A. Each device is then placed symmetrically about the row centre, and a linear gradient along the row moves A and B alike.

The library has two pairs, both of four fingers a device. `lsf_diffpair_w5_l4_f4` is 20/4 um a side, and `lsf_diffpair_w2p5_l20_f4` is 10/20 um a side. The OTA uses `lsf_diffpair_w2p5_l20_f4`. At 0.25 uA a side its low W/L needs a larger VGS, which sets the common source lower and leaves the pair more drain-source voltage under the first-stage output (OTA, The move to the listed transistors).

Neighbouring fingers share their diffusion. Where A meets B the shared diffusion is the common source `S`, and two fingers of one device share a drain. The two end fingers keep the outer drains to themselves, so `DA` has three drain columns and `DB` two. Note that this makes the drain junction of A larger: with W = 5 um, 4.25 um2 against 2.8 um2 (Magic's `ad`), because an end column carries 0.285 um of diffusion for one finger and an inner one 0.28 um for two.

A dummy finger of the same W and L sits at each end on its own diffusion island, 0.27 um from the row (difftap.3). Its gate, source and drain are tied to `B` through one metal1 block down to the p-tap. The dummies are kept off the row's diffusion because the row ends are drains of A, which must not touch `B`.

## Layout

A p-tap strip on `B` runs under the whole row, dummies included, 0.27 um below the diffusion. Every source and drain column goes down in metal1 to a metal2 track: `S` over the tap, then `DA` and `DB` below it. Every gate has its own poly contact above the row and goes up to a metal2 track, `GA` first and `GB` above it. The ports are labelled on these tracks, and `B` on the left dummy's metal1 block. The row is drawn by `lsf::finger_row`, which the mirror uses too. Every gate is painted as `nfetlvt` (`nmoslvt` in the `.mag` file), which carries the LVTN implant.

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
| `w` | 0.42 to 14.585 um | narrowest bin of `nfet_01v8_lvt`; LU.2, every n+ diffusion within 15 um of the centre of a p-tap contact, with the tap along one side only |
| `l` | 0.35 to 20.2 um | the lvt gate rule (poly.1b), although the bins start at 0.15 um; longest bin |
| `f` | even, 2 or more | the A B B A order |

The bins are the least `wmin` and `lmin` and the greatest `wmax` and `lmax` over every bin of `nfet_01v8_lvt` in the kit's `models_fet.spice`, and `tests/prims.test` reads them again from that file. Each gate has its own contact, and the gate's poly is not widened around it, so the generator also refuses a gate shorter than the contact with its 0.05 um poly enclosure on both sides (0.27 um, licon.8). With the lvt rule at 0.35 um that limit does not bind. Sizes are plain decimals on the 5 nm grid and `f` is written in digits. A parameter outside its limits, missing, not written so, or unknown stops the generator with a message naming it, and no `.mag` is left behind. The pair has no threshold option, so `flavour svt` and `flavour lvt` are both refused as unknown parameters.

Magic's full rules flag no LU.2 error even for a 40 um finger, so the width limit rests on the generator alone. Test `limits-3.1` measures the widest pair's farthest diffusion corner from the tap contacts' centre line, 15.0 um.

## Built size

| cell | size (um) | area (um2) | wiring (fF) |
| --- | --- | --- | --- |
| `lsf_diffpair_w5_l4_f4` | 44.5 x 7.9 | 350.8 | 29.8 |
| `lsf_diffpair_w2p5_l20_f4` | 204.2 x 5.4 | 1102.0 | 95.5 |

Both pass DRC, LVS (10 devices and 6 ports) and extraction in `signoff run signoff/notch.toml --only drc,lvs,pex`, which gives the areas and the wiring capacitance above. LVS merges parallel fingers and compares their summed W within 1 %, so `tests/prims.test` also extracts each pair and checks each finger's device, W, L, gate and terminals against the netlist, and counts the fingers of each device.
