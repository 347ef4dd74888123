# cdac8_array

`cdac8_array` is the capacitor array of cdac8. It holds both sides of the differential DAC, each a series-split array of 46 unit capacitors after "Linearity Analysis on a Series-Split Capacitor Array for High-Speed SAR ADCs" (sections 3.1 and 3.2). The P side sits on the left and the N side, its mirror image about the block's vertical axis, on the right. This page describes the array on SKY130, and its last section gives what differs on SG13G2.

![Layout of cdac8_array: P side left, N side right](cdac8_array.png)

The picture is drawn from the built GDS by `scripts/render_layout.py` (`make doc/cdac8_array.png`). It shows met3 in blue, capm in yellow, met4 in red, met2 in green and met1 in violet.

## Unit tile

Every capacitor is a whole number of unit tiles. A tile is one pitch cell of the placement grid and holds one sky130_fd_pr__cap_mim_m3_1 with its top-plate stubs and its bottom-plate exit.

| item | value |
|---|---|
| capacitor (capm) | 8 x 8 um |
| bottom plate (met3) | capm plus 0.5 um on each side |
| gap between bottom plates | 4.6 um |
| pitch | 13.6 um in x and y |
| top-plate contacts | 5 x 5 via3 on capm, under a 7.2 x 7.2 um met4 plate |
| stubs | met4, 2 um wide, from the top plate to the bottom plate's edge on all four sides |
| join to a neighbour | met4 strap 2 um wide across the gap between two stubs |
| bottom-plate exit | one via2 in the outer 0.5 um margin, onto a met2 track |

Every unit carries its four stubs whether they are joined or not, so that each unit has the same top plate over its own bottom plate and the same wiring capacitance to its node. The unit size comes from the unit sizing study in `unit_sizing.md`. The gap is set by the 1.2 um spacing that the kit demands between separate MIM bottom plates and other met3, plus a 2 um shield plane, so that a shielded route fits between any two tiles.

## Placement

Each side is a 7 x 7 interior inside a complete ring of dummy tiles, 9 x 9 tiles in all, so every active tile has eight tile neighbours. The interior holds 46 units and three dummies. Dummy tiles have both plates tied to `vss` inside the tile.

The placement is common-centroid. Bits sit in point-symmetric pairs about the centre tile. A bit with an odd unit count places its last unit within one pitch of the centre, node B's at and above the centre and node A's below it. The MSB pairs straight below the single MSB units lead node A out through node B. Node B then fills the rings from the centre outward, and node A the rings beyond it. Within a ring the pairs grow as two arcs, one from the bottom centre counterclockwise and its image from the top centre, and each pair goes next to units of its own node where the ring allows. Dummy tiles take the positions left over at the outside. The unit map of each side is in `views/sky130/cdac8_array.placement.md`, with each bit's distance from the array centroid and its error under a linear gradient of 0.1 % per 100 um in x and in y.

The centroid of every bit lies within one pitch of the centre tile in x and in y. A tighter limit would force node A into the centre, with node B wrapped round a spine of MSB tiles and facing node A along it, to save about 0.001 LSB under the gradient by the design review's estimate. The largest gradient error in cdac8 is 5.4e-4 LSB, that of msb1a and msb1b, in `views/sky130/cdac8_array.placement.md`.

## Routing

Adjacent tiles whose top plates are on the same node are joined directly by met4 straps across the gap. Each node then has one routing tree along the gap lines between the tiles. A tree leaves the side at the bottom edge, through the dummy row, and reaches every piece of its node that the straps leave apart, ending on the middle of one of the piece's straps. The router takes the shortest tree that cuts the fewest straps, routes node B before node A and keeps the two trees at least one gap line apart, so node A and node B never run side by side. A strap that a tree crosses is left out, and the build stops if either node would fall apart.

Each tree runs between two `vss` met4 shield lines over a `vss` met3 plane. The lines turn with the route at its corners, stop short of the straps the tree ends on and tie into the dummy tiles of the lowest row. In cdac8 each tree is a single exit. Node B leaves from a strap in row 2 and node A from a strap in the lowest unit row.

The attenuation capacitor's bottom plate is node A. Each attenuation unit sits next to a node A tile, and a 0.4 um met4 tie leaves that tile's top plate near its corner, crosses the gap and drops through a via3 onto the attenuation unit's bottom-plate margin. Node A thus has no wire outside its tiles and its shielded route. No route runs along a gap that a tie crosses.

Wherever a node A tile and a node B tile face each other across a gap that no route runs along, a `vss` met4 bar stands in the gap between their stubs, over a `vss` met3 plane that drops through a via2 onto the row's ground track.

Each row has one met2 track for every bottom-plate net in it, under the bottom plates. The tracks run to met1 collectors on the outer side of each array, one per net, which end in labelled pins at the bottom edge. A met2 rail over the top of both arrays joins the two `vss` collectors. Under an attenuation unit every track but ground drops to met1 for the width of the tile, beneath a `vss` met2 shield that covers the tile, so that no bit net sees node A's bottom plate.

## Guard ring

A closed ring of p+ substrate tap, 0.41 um wide, runs round the tiles of each side in the outer half gap of the dummy ring, 0.4 um inside the tile frame and clear of the collectors. It is contacted through licon to li1 all round and tied to `vss` once, through an mcon, a met1 pad and a via1, onto the ground track of the lowest row. Tracks and routes cross it on their own layers. The guard ring check of `culvert_grid.checks` finds each side's ring closed round all its capacitors and tied to `vss`, and the fault `guard_ring_removed` must fail it.

## Cell hierarchy

The GDS is a cell hierarchy. Each laygo2 template of `culvert_grid.primitives` gives one cell, which the side cell places on the kit's grids, and the top cell holds the P side and its mirror image as two instances of the side cell.

| cell | contents |
|---|---|
| `cdac8_array` | the two instances of the side cell, the pins and the boundary |
| `cdac8_array_side` | one side: tiles, joins, tracks, collectors, routes and shields |
| `unit_tile` | one unit capacitor with its top-plate contacts |
| `dummy_tile` | a unit capacitor with both plates strapped together |
| `join_right`, `join_up` | a met4 strap to the next tile |
| `cdac8_array_route_a`, `cdac8_array_route_b` | the routing tree of node A or node B, with its shield lines, shield plane and vias |
| `bottom_tie_DIRECTION` | the tie from a node A neighbour onto an attenuation unit's bottom plate |
| `guard_ring_W_H_Y` | the substrate guard ring round a side of W x H nm, tied at height Y nm |
| `fence_vertical_Y`, `fence_horizontal_Y` | a ground bar between facing node A and node B stubs, dropping onto the ground track at Y nm |
| `via1_cut`, `via2_cut` | one via cut |

Pins and labels are drawn in the top cell, each with the net name of its own side, so the side cell carries no names. The kit object of `culvert_grid.kits` holds every layer, rule and dimension that these cells use, and the unit side is an input of the build (see the README).

## Ports

Every pin sits at the bottom edge of the cell. Names ending in `_p` or `p` belong to the P side, those ending in `_n` or `n` to the N side.

| port | layer | meaning |
|---|---|---|
| topp, topn | met4 | node A, the top plates of the MSB array |
| midp, midn | met4 | node B, the top plates of the LSB array and of the attenuation capacitor |
| msb4a_p ... msb1b_p, msb4a_n ... msb1b_n | met1 | bottom plates of the MSB halves |
| lsb3a_p ... lsb1b_p, lsb3a_n ... lsb1b_n | met1 | bottom plates of the LSB halves |
| vss | met1 | dummy tiles, shield lines and shield planes |

## Results

The figures below come from `signoff run signoff/cdac8_sky130.toml` on the views built by `make`, with Magic's extraction of the layout. The node B figures are the `array_parasitic` bench (`benches/sky130/cdac8_array_parasitic.sp`), which drives node B, the LSB bottom plates and node A in turn on separate copies of the extracted array and takes the parasitic Cp as the remainder.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| LSB array at node B (fF) | 1952.1 | 2214.6 | 1709.1 |
| attenuation capacitor (fF) | 280.2 | 317.7 | 245.5 |
| node B parasitic Cp (fF) | 29.9 | 29.9 | 29.9 |
| Cp as a share of the LSB array (%) | 1.53 | 1.35 | 1.75 |
| Cp as a share of 14 C0 (%) | 1.61 | 1.41 | 1.85 |

Cp is worst at ff_cold, where the MIM capacitance is lowest and the extracted wiring stays the same. At 1.85 % of 14 C0 (C0 = 115.49 fF) it meets the 2 % design target and the 5 % limit of the specification. The measured LSB array holds 14 C0 and the wiring of its units beside the MIM device, about 6.5 fF a unit.

The cell measures 33,528 um2 for both sides (the `cdac8_array.area_um2` figure of the sign-off run).

## Array weights

The `array_weights` bench (`benches/sky130/cdac8_array_weights.sp`, written by `benches/sky130/array_weights.py`) drives the bottom plate of each half in turn on its own copy of the extracted array, with nodes A and B floating and every other plate at ground, and reads node A. A post step in the same script turns the 14 steps of each side into the figures below. The pair weights are relative to pair 4 at 8 LSB. For `wiring_dnl_lsb` and `wiring_inl_lsb` the LSB halves of each side are scaled by one factor so that the LSB pairs weigh 7 LSB, because the segment's common gain belongs to the node B parasitic and the attenuation capacitor. DNL and INL then come from all 255 thresholds of the SAR with an endpoint fit. The rows `array_wiring_dnl` and `array_wiring_inl` hold them to 0.05 LSB.

| pair | 7 | 6 | 5 | 4 | 3 | 2 | 1 |
|---|---|---|---|---|---|---|---|
| ideal (LSB) | 64 | 32 | 16 | 8 | 4 | 2 | 1 |
| first array at tt (LSB) | 64.450 | 32.038 | 16.100 | 8 | 3.993 | 2.037 | 0.996 |
| this array at tt (LSB) | 64.028 | 32.015 | 16.013 | 8 | 3.991 | 1.992 | 0.993 |

| figure | tt | ss_hot | ff_cold | first array, tt |
|---|---|---|---|---|
| wiring DNL (LSB) | 0.012 | 0.011 | 0.014 | 0.305 |
| wiring INL (LSB) | 0.018 | 0.016 | 0.021 | 0.397 |
| LSB segment gain error (LSB) | -0.023 | -0.021 | -0.027 | 0.026 |
| node A to node B beside the attenuation units (fF) | 14.48 | 14.48 | 14.48 | 13.85 |

The first array's figures come from the same bench on the layout of the first cell-hierarchy commit, and match the extraction analysis of the design review. Three changes took the error out. The attenuation capacitor's bottom plate no longer runs as a met2 track and met1 collector among the bit nets, the tracks under an attenuation unit pass beneath a ground shield, and every unit carries all four stubs. The LSB gain error is the node B parasitic's, which its own rows judge.

The pair weights were computed a second time by `studies/array_weights_matrix.py`, which solves the capacitance matrix of the extracted netlist at tt with nodes A and B floating and the MIM units at the bench's C0. Every pair of both sides agrees with the bench within 2.8e-6 of its weight.

The wiring of each bit, from `studies/array_wiring.py` on the extracted netlist of the same run, side P:

| bit | units | to its own node per unit (fF) | to the other node (fF) |
|---|---|---|---|
| msb4a | 8 | 6.58 | 0.232 |
| msb4b | 8 | 6.56 | 0.104 |
| msb3a | 4 | 6.61 | 0.035 |
| msb3b | 4 | 6.54 | 0.012 |
| msb2a | 2 | 6.61 | 0.041 |
| msb2b | 2 | 6.63 | 0.037 |
| msb1a | 1 | 6.52 | 0.016 |
| msb1b | 1 | 6.50 | 0.014 |
| lsb3a | 4 | 6.63 | 0.376 |
| lsb3b | 4 | 6.52 | 0.517 |
| lsb2a | 2 | 6.68 | 0.286 |
| lsb2b | 2 | 6.45 | 0.060 |
| lsb1a | 1 | 6.75 | 0.018 |
| lsb1b | 1 | 6.59 | 0.034 |

The largest coupling left onto node A is that of lsb3b, 0.52 fF, which moves the weight of pair 3 by about 0.016 LSB. lsb3b, lsb3a and lsb2a sit next to the attenuation units, whose bottom plates face theirs across the gaps.

The node A to node B figure is mostly the same wiring beside the device as every unit has, here on the two attenuation units, and it scales the attenuation capacitor as every unit's wiring scales its own.

### Wiring beside the MIM device

Magic extracts each unit as a MIM device and, beside it, about 6.3 fF between its top and bottom plates. `studies/unit_fringe.py` extracts one unit tile on its own in five variants to find where it comes from.

| variant | top to bottom beside the device (fF) |
|---|---|
| drawn unit with its four stubs | 6.34 |
| drawn unit without stubs | 5.63 |
| top plate inset 2.0 um, no stubs | 2.31 |
| bottom-plate margin 0.2 um, no stubs | 5.38 |
| top plate inset 2.0 um, margin 0.2 um, no stubs | 2.28 |

The stubs over the bottom-plate margin add 0.70 fF. The met4 top plate, 0.4 um inside the edge of capm, adds 3.3 fF of fringe down to the met3 margin. About 2.3 fF stays whatever the top plate and the margin are. It is the fringe of the capm edge onto the bottom plate, the edge effect that the model's dw term describes (ca (16 um x dw + dw x dw), 4.8 fF at tt), so where dw stands for that fringe, Magic's extraction beside the kit's MIM model counts it a second time. Whether the met4 part is also in the model cannot be read from the model files, which give no layout for their fit. The part is the same for every unit, so it scales every weight alike and cancels in the pair ratios, but it adds about 2 % to the LSB array in the node B figures above.

## Second array

`cdac10_array` is built by the same code from the vector 16:8:4:2:1/2/8:4:2:1, five MSB pairs and four LSB pairs of a 10-bit DAC, in an 11 x 11 interior. It is signed off as its own cell in the same configuration, and its node B parasitic is measured by the `array10_parasitic` bench (`benches/sky130/cdac10_array_parasitic.sp`).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| LSB array at node B (fF) | 4184.7 | 4747.3 | 3664.1 |
| attenuation capacitor (fF) | 280.9 | 318.4 | 246.2 |
| node B parasitic Cp (fF) | 66.3 | 66.3 | 66.3 |
| Cp as a share of the LSB array (%) | 1.59 | 1.40 | 1.81 |

The cell has 68,647 um2 for both sides.

## SG13G2

The same code draws `cdac8_array` on SG13G2 from the `sg13g2` kit object, with the placement, routing trees, ties, fences, guard ring and cell hierarchy described above. The unit capacitor, the metal stack and the gap between tiles differ.

| item | SKY130 | SG13G2 |
|---|---|---|
| unit capacitor | sky130_fd_pr__cap_mim_m3_1, drawn by the library | cap_cmim, from the kit's cmim PCell |
| capacitor | 8 x 8 um | 10 x 10 um |
| bottom plate | met3, capm plus 0.5 um on each side | Metal5, MIM plus 1.2 um on each side |
| top-plate contacts | 5 x 5 via3 | 8 x 8 Vmim of 0.42 um at a 1.26 um pitch, drawn by the PCell |
| top plate, stubs, joins, ties, routes and fence bars | met4 | TopMetal1 |
| shield plane | met3 | Metal5 |
| route, shield gap and shield line | 0.4 um each | 1.64 um each |
| gap between bottom plates | 4.6 um | 11.48 um |
| pitch | 13.6 um | 23.88 um |
| bottom-plate tracks | met2, 12 a tile | Metal4, 14 a tile |
| collectors and bottom-plate pins | met1 | Metal3 |
| vias from track to collector, bottom plate to track and top plate to bottom plate | via1, via2, via3 | Via3, Via4, TopVia1 |

The cmim PCell, drawn for a 10 um square, gives the MIM, Metal5 0.6 um round it, a TopMetal1 plate 0.04 um beyond it and the Vmim array, and its rectangles go into the unit and dummy tile cells. The library's own Metal5 plate, TopMetal1 top plate and stubs lie over them. The 10 um side comes from the unit sizing study (SG13G2 unit capacitor sizing, section Choice of unit). The kit draws no side below 5 um, where the node A tie of an attenuation unit would meet the fence on its gap.

TopMetal1 lines and spaces are at least 1.64 um wide, so a shielded route with its two gaps and two shield lines spans 8.2 um. With a plate spacing of 1.49 um and a clearance of 0.15 um on each side, the gap between bottom plates is 11.48 um, and the capacitor covers less than a fifth of its tile. The Metal5 margin of 1.2 um is twice the 0.6 um by which Metal5 must enclose the MIM, so that a tie's Metal5 tab beside the plate keeps a Metal5 space from the fence plane on the gap.

The node A tie of an attenuation unit is a TopMetal1 strap 1.64 um wide. It keeps the wide TopMetal1 space of 1.64 um from the unit's own top plate, which is node B, so its TopVia1 lands beyond the Metal5 plate, on a Metal5 tab that reaches 1.42 um past the plate's edge. The strap runs low along the plate's edge, a TopMetal1 space clear of the fence on the gap, and on into the neighbour's stub on the tile's centre line, so that no neck or notch forms where it passes below the neighbour's top plate. The Metal4 ground shield under an attenuation unit reaches 1.6 um past the plate, over the tab, where SKY130's reaches 1.0 um.

The routes run between TopMetal1 shield lines over a Metal5 plane 8.2 um wide, with TopVia1s down to the plane at a 2.1 um pitch. A fence is a TopMetal1 bar over a Metal5 plane that drops through a Via4 onto the row's Metal4 ground track. The fence's plane is 8.16 um wide, because the end of a tie's tab runs 1.64 um beside it and must keep the wide-line Metal5 space of 0.24 um. A dummy tile straps its top plate to its bottom plate through three TopVia1s. The guard ring is a 0.4 um band of Activ in pSD, contacted to a Metal1 band all round and tied once through Via1, Via2 and Via3 onto the lowest Metal4 ground track. The unit map is that of SKY130 at the larger pitch, and its largest gradient error, that of msb1a and msb1b, is 9.6e-4 LSB in `views/sg13g2/cdac8_array.placement.md`.

The kit's KLayout deck checks the wide-line spaces by measuring each metal against its own wide part with shielding on, so where two wide lines face each other the wide part of one hides the other's edge and nothing is reported. The library therefore measures the SG13G2 wide-line spaces below itself, without shielding, in `culvert_grid.checks.rules`. The test suite runs the measurement on every SG13G2 cell that the sign-off judges, and the fault `fence_plane_beside_tab`, which draws the fence plane at its whole width, must fail it.

| layers | line wider than (um) | run longer than (um) | space (um) |
|---|---|---|---|
| Metal1 | 0.3 | 1 | 0.22 |
| Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| Metal1 to Metal5 | 10 | 10 | 0.6 |
| TopMetal2 | 5 | 50 | 5 |

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| node B parasitic as a share of the LSB array (%) | 3.06 | 2.79 | 3.39 | 2, design target |
| wiring DNL (LSB) | 0.011 | 0.010 | 0.013 | 0.05 |
| wiring INL (LSB) | 0.018 | 0.017 | 0.021 | 0.05 |

Source: `signoff run signoff/cdac8_sg13g2.toml` in the CI run of commit 04330bc, the `array_parasitic` and `array_weights` benches of `benches/sg13g2/` on the extracted array. The cell measures 98,003 um2 for both sides in the same run, and `cdac10_array` 202,348 um2, with node B's parasitic at 3.53 % of its LSB array at ff_cold.

The wiring error meets its target as on SKY130. Node B's parasitic misses the 2 % design target at every corner, so `array_lsb_top_parasitic` and `array10_lsb_top_parasitic` stay open in `signoff/pending`. Magic's extraction of the array splits the parasitic into 18.5 fF for the route, 20.4 fF for the 20 joins and 27.1 fF for the 16 tile top plates (SG13G2 unit capacitor sizing, section Parts of the extracted parasitic). The route and the tile plates alone come to 2.4 % of the LSB array at the low capacitor corner, so the target needs smaller top-plate outlines or a shorter route, and no change to the joins alone reaches it. On the whole block node B's parasitic is 3.71 % of the LSB array at ff_cold in the same run, inside the 5 % limit.
