# cdac8_array on SKY130

`cdac8_array` is the capacitor array of cdac8 on SKY130. It holds both sides of the differential DAC, each a series-split array of 46 unit capacitors after "Linearity Analysis on a Series-Split Capacitor Array for High-Speed SAR ADCs" (sections 3.1 and 3.2). The P side sits on the left and the N side, its mirror image about the block's vertical axis, on the right.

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
| join to a neighbour | met4 stub 2 um wide from the plate to the cell edge |
| bottom-plate exit | one via2 in the outer 0.5 um margin, onto a met2 track |

The unit size comes from the unit sizing study in `unit_sizing.md`. The gap is set by the 1.2 um spacing that the kit demands between separate MIM bottom plates and other met3, plus a 2 um shield plane, so that a shielded route fits between any two tiles.

## Placement

Each side is a 7 x 7 interior inside a complete ring of dummy tiles, 9 x 9 tiles in all, so every active tile has eight tile neighbours. The interior holds 46 units and three dummies. Dummy tiles have both plates tied to `vss` inside the tile.

The placement is common-centroid. Bits sit in point-symmetric pairs about the centre tile. A bit with an odd unit count places its last unit within one pitch of the centre, node B's at and above the centre and node A's below it. The MSB pairs straight below the single MSB units lead node A out through node B. Node B then fills the rings from the centre outward, and node A the rings beyond it. Within a ring the pairs grow as two arcs, one from the bottom centre counterclockwise and its image from the top centre, and each pair goes next to units of its own node where the ring allows. Dummy tiles take the positions left over at the outside. The unit map of each side is in `views/sky130/cdac8_array.placement.md`, with each bit's distance from the array centroid and its error under a linear gradient of 0.1 % per 100 um in x and in y.

The centroid of every bit lies within one pitch of the centre tile in x and in y. A tighter limit would force node A into the centre, with node B wrapped round a spine of MSB tiles and facing node A along it, to save about 0.001 LSB under the gradient. The largest gradient error in cdac8 is 5.4e-4 LSB, that of msb1a and msb1b.

## Routing

Adjacent tiles whose top plates are on the same node are joined directly by met4 straps across the gap. Each node then has one routing tree along the gap lines between the tiles. A tree leaves the side at the bottom edge, through the dummy row, and reaches every piece of its node that the straps leave apart, ending on the middle of one of the piece's straps. The router takes the shortest tree that cuts the fewest straps, routes node B before node A and keeps the two trees at least one gap line apart, so node A and node B never run side by side. A strap that a tree crosses is left out, and the build stops if either node would fall apart.

Each tree runs between two `vss` met4 shield lines over a `vss` met3 plane. The lines turn with the route at its corners, stop short of the straps the tree ends on and tie into the dummy tiles of the lowest row. In cdac8 each tree is a single exit. Node B leaves from a strap in row 2 and node A from a strap in the lowest unit row.

Each row has one met2 track for every bottom-plate net in it, under the bottom plates. The tracks run to met1 collectors on the outer side of each array, one per net, which end in labelled pins at the bottom edge. A met2 rail over the top of both arrays joins the two `vss` collectors.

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
| `via1_cut`, `via2_cut` | one via cut |

Pins and labels are drawn in the top cell, each with the net name of its own side, so the side cell carries no names. The kit object of `culvert_grid.kits` holds every layer, rule and dimension that these cells use, and the unit side is an input of the build (see the README).

## Ports

Every pin sits at the bottom edge of the cell. Names ending in `_p` or `p` belong to the P side, those ending in `_n` or `n` to the N side.

| port | layer | meaning |
|---|---|---|
| topp, topn | met4 | node A, the top plates of the MSB array |
| topp, topn | met1 | bottom plates of the attenuation capacitor, joined to node A by the level above |
| midp, midn | met4 | node B, the top plates of the LSB array and of the attenuation capacitor |
| msb4a_p ... msb1b_p, msb4a_n ... msb1b_n | met1 | bottom plates of the MSB halves |
| lsb3a_p ... lsb1b_p, lsb3a_n ... lsb1b_n | met1 | bottom plates of the LSB halves |
| vss | met1 | dummy tiles, shield lines and shield planes |

## Results

The figures below come from `signoff run signoff/cdac8_sky130.toml` on the views built by `make`, with Magic's extraction of the layout. The node B figures are the `array_parasitic` bench (`benches/sky130/cdac8_array_parasitic.sp`), which drives node B, the LSB bottom plates and node A in turn on separate copies of the extracted array and takes the parasitic Cp as the remainder.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| LSB array at node B (fF) | 1948.4 | 2210.9 | 1705.5 |
| attenuation capacitor (fF) | 280.6 | 318.1 | 245.9 |
| node B parasitic Cp (fF) | 25.7 | 25.7 | 25.7 |
| Cp as a share of the LSB array (%) | 1.32 | 1.16 | 1.51 |

Cp is worst at ff_cold, where the MIM capacitance is lowest and the extracted wiring stays the same. At 1.51 % it meets the 2 % design target and the 5 % limit of the specification. The sum of the capacitances from `midp` to every net but the LSB bottom plates and node A in the extracted netlist (`build/signoff/cdac8_sky130/netlists/cdac8_array.spice`) is 14.54 fF to the substrate, 10.49 fF to `vss` and 0.69 fF to the MSB bottom plates, 25.72 fF in all, which agrees with the bench. The same netlist holds a further 14.91 fF between node A and node B, mostly from the wiring of the attenuation capacitor's bottom plate, which the bench counts with the attenuation capacitor.

The cell measures 272.14 x 123.84 um, 33,702 um2 for both sides (the `cdac8_array.area_um2` figure of the sign-off run), or 16,851 um2 per side with the collectors.

## Second array

`cdac10_array` is built by the same code from the vector 16:8:4:2:1/2/8:4:2:1, five MSB pairs and four LSB pairs of a 10-bit DAC, in an 11 x 11 interior. It is signed off as its own cell in the same configuration, and its node B parasitic is measured by the `array10_parasitic` bench (`benches/sky130/cdac10_array_parasitic.sp`).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| LSB array at node B (fF) | 4179.2 | 4741.7 | 3658.6 |
| attenuation capacitor (fF) | 281.8 | 319.3 | 247.1 |
| node B parasitic Cp (fF) | 59.5 | 59.5 | 59.5 |
| Cp as a share of the LSB array (%) | 1.42 | 1.26 | 1.63 |

The extracted netlist gives 59.51 fF from `midp` to the substrate, `vss` and the MSB bottom plates, the same as the bench. The cell has 68,897 um2 for both sides.
