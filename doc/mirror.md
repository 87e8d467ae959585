# Current mirror

`lsf_mirror_T_wW_lL_aA_bB` is a mirror of one polarity, `nfet_01v8_lvt` for T = `n` and `pfet_01v8_lvt` for T = `p`. A reference fingers and B output fingers of W by L um share one diffusion row, one gate and one source, so the output carries B/A times the reference current. The reference is diode-connected inside the cell: its drains and every gate meet on the top metal2 track `DREF`.

As in the input pair, two fingers of one device share a drain and fingers of different devices meet on the source. A device with an odd count therefore keeps one lone finger at a row end, and the remaining pairs of fingers are spread evenly and mirrored about the centre. When both counts are even the two ends hold lone fingers of one device and the row is symmetric, so both devices share the centroid. The built 1:2 mirror reads REF OUT OUT, which is the best one reference finger allows without breaking the diffusion.

| a, b | order | centroids shared |
| --- | --- | --- |
| 1, 2 | REF OUT OUT | no |
| 2, 2 | REF OUT OUT REF | yes |
| 2, 4 | REF OUT OUT OUT OUT REF | yes |
| 4, 2 | OUT REF REF REF REF OUT | yes |
| 3, 6 | REF OUT OUT OUT OUT REF REF OUT OUT | no |

A dummy finger sits at each end on its own diffusion island, with gate, source and drain on `B`.

## Layout

The row is the input pair's (`lsf::finger_row`). A tap strip on `B` runs under the whole row, a p-tap for `n` and an n-tap for `p`, and the `p` mirror lies in an n-well that covers the row and its tap. Source and drain columns go down in metal1 to the metal2 tracks `DREF`, `S` and `DOUT`, and every gate goes up to the metal2 track `DREF`. A metal2 strap past the right dummy joins the two `DREF` tracks, which makes the diode. `DREF` is labelled on the top track, `DOUT` and `S` on theirs and `B` on the left dummy's metal1 block.

| port | connects |
| --- | --- |
| `DREF` | reference drains and every gate |
| `DOUT` | output drains |
| `S` | common source |
| `B` | tap, dummies, and for `p` the n-well |

The netlist lists every finger as its own instance (`XREF1`, `XOUT1`, `XOUT2`) and the dummies as `XDUMMY1` and `XDUMMY2` with every terminal on `B`.

## Parameters

| parameter | limits | set by |
| --- | --- | --- |
| `type` | `n` or `p` | |
| `w` | 0.42 to 14.585 um | narrowest bin of either model; LU.2 for `n` (n+ diffusion to a p-tap contact) and LU.3 for `p` (p+ diffusion to an n-tap contact), 15 um from the centre of a contact with the tap along one side only |
| `l` | 0.35 to 20.2 um | the lvt gate rule of the plan (poly.1b), which `pfet_01v8_lvt`'s bins share and `nfet_01v8_lvt`'s undercut; longest bin of either model |
| `a` | 1 or more | reference fingers |
| `b` | 1 or more | output fingers |

The bins are read as for the input pair, and the same checks refuse a parameter outside its limits, missing or garbled, with no `.mag` left behind. Test `limits-3.2` measures the widest `p` mirror's farthest diffusion corner from the n-tap contacts' centre line, 15.0 um, because Magic's full rules flag no LU.3 error.

## Built sizes

| cell | size (um) | area (um2) | wiring (fF) |
| --- | --- | --- | --- |
| `lsf_mirror_n_w2_l8_a1_b2` | 43.0 x 4.3 | 185.8 | 14.8 |
| `lsf_mirror_p_w2_l8_a1_b2` | 43.2 x 4.3 | 186.3 | 34.6 |

Both pass DRC, LVS (5 devices and 4 ports) and extraction in `signoff run signoff/notch.toml --only drc,lvs,pex`. `tests/prims.test` extracts each and checks the diode finger, the two output fingers and the two dummies with their W and L.
