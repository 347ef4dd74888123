# cdac8 block

The cell `cdac8` is the whole DAC: the capacitor array `cdac8_array` on top, and under it the switch rows of both sides in a substrate guard ring of their own. This page describes the block on SKY130, and its last section gives what differs on SG13G2. On SKY130 the block is 270.74 um wide and 349.34 um tall, which is 47,290 um2 a side against the goal of 50,000 um2 (`area_per_side_um2` in `signoff run signoff/cdac8_sky130.toml`). It is built by `python -m culvert_grid --kit sky130 --block cdac8`, and its schematic, LEF and placement report are committed under `views/sky130/`.

## Ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, sampled on the MSB bottom plates |
| vrefp, vrefn | in | references |
| vcm | in | level to which the resets hold nodes A and B |
| topp, topn | out | node A of each side, to the comparator |
| sample | in | high while the MSB plates follow the input; holds the LSB array in the recycling state |
| sample_top | in | high while nodes A and B are held at vcm |
| up[7:1], dn[7:1] | in | requests of the seven switched pairs |
| vdd, vss | supply | drivers, wells, substrate and shields |

`sample_top` falls first and `sample` a little later. While `sample` is high every LSB half rests on its recycling reference whatever its request, so requests left high by the previous conversion do not disturb the sampled charge. For pair k the SAR logic raises one of `dn[k]` and `up[k]`.

| request | P side | N side |
|---|---|---|
| dn[k] | the a half moves from vrefp to vrefn | the b half moves from vrefn to vrefp |
| up[k] | the b half moves from vrefn to vrefp | the a half moves from vrefp to vrefn |

Pairs 7 to 4 are msb4 to msb1, pairs 3 to 1 are lsb3 to lsb1. The pins of topp and topn lie on the met4 routes where they leave the array, and those of the other ports at the left end of their met3 tracks, with vinn at the right end of its own. Node B of each side is labelled `midp` and `midn` in the top cell but is no port.

## Floorplan

The switch cells sit in six rows under the array. Each row holds the P side's cells from the array's collector lanes towards the block axis, and the N side holds, at the mirror image of each P cell, the other half of the same pair, which the same request moves. The rows count from the array down.

| row | P side, outside in | N side, outside in |
|---|---|---|
| 0 | reset of node A, lsb1a, reset of node B, lsb1b | reset of node A, lsb1b, reset of node B, lsb1a |
| 1 | lsb3a, lsb3b, lsb2a, lsb2b | lsb3b, lsb3a, lsb2b, lsb2a |
| 2 | msb4a, msb1b | msb4b, msb1a |
| 3 | msb4b, msb1a | msb4a, msb1b |
| 4 | msb3a, msb2b | msb3b, msb2a |
| 5 | msb3b, msb2a | msb3a, msb2b |

The placement report `views/sky130/cdac8.placement.md` gives every cell's position. The two resets of each side hang from the top of row 0 straight under the routes of their nodes. Node A's reset has eight unit switches, as many as the largest half, and node B's has four, because node B carries half the capacitance of node A, so both nodes reset with one time constant. Each route runs on down from the array's edge on met4 inside its shield, the two ground lines and the ground plane of the array's routes, as far as the reset cell, and lands on the reset's drain strap. The reset's drains are the only part of node A or node B outside that shield.

A band of met3 tracks lies between rows 0 and 1, between rows 2 and 3 and between rows 4 and 5, with 19, 14 and 14 tracks at a 0.8 um pitch. In each band a request and a plate have a track of their own, and the shared nets (vdd, vss, vrefp, vrefn, sample, the side's input, and in the top band sample_top and vcm) one track each. The request tracks run the whole width of the block, so the P cell and its mirror image share one. A plate track runs out to the array's collector lane of its net, which continues down from the array on met1 beside the rows. The shared nets join from band to band on met4 risers beside the block axis.

Every switch cell brings each of its ports out on a line across its whole width: the request, the phase, vdd and vss on its met3 channel tracks, the references and the input on met2 lines above the switches, and the plate on the met3 drain strap. A met4 riser drops from each line to the port's track in the band, in the first column along the line that keeps 0.3 um from every other riser.

The guard ring is one closed ring of p+ tap, contacted to li1 all round, round both switch rows. It is tied to vss by an mcon and a met1 strap to the ground rail of the first cell of the lowest row on each side.

## Checks

The array checks of `culvert_grid.checks` (unit count, shield, dummy ring and guard ring) run on the array inside the block as well as on the array alone. The switch ring check finds every transistor diffusion of the block inside one closed tap ring that holds no capacitor and whose tap reaches met1 labelled vss and nothing else. The fault `switch_ring_removed` leaves the ring out and must fail it.

## Benches

All three benches run on the extracted block at every corner of the specification.

| bench | figure | method |
|---|---|---|
| `settling` | msb_settle_ns | both inputs at vcm; sample_top falls at 1 ns and sample at 1.5 ns, and dn[7] rises at 6.5 ns; the time from the request's 50 % point until node A of each side stays within 1/128 of its step, the larger side |
| `parasitic` | lsb_top_pct | sample high and sample_top low with no request; AC runs at 1 MHz with vrefp, vrefn and both nodes A driven in turn give node B's voltage as C_a/C_total, C_b/C_total and C_atten/C_total, and Cp is the remainder |
| `hold` | lsb_state_error_mv | every request high from the start; each LSB plate must sit on its recycling reference just before sample falls and on the other reference 10 ns after |

The settling bench takes the value 15 ns after the request as the final one, and counts a node that still drifts by more than a quarter of its band over the last 5 ns as not settled within the run. A node that does not pass a tenth of vdd in its own direction voids the run. The parasitic bench holds each node B at vcm through 100 MOhm in the bench alone, because a floating node B settles at DC where its leakage currents balance, 0.53 V at ss_hot, while a conversion starts from vcm.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| msb_settle_ns (ns) | 2.89 | 4.20 | 2.23 | 5 |
| pair 7 step at topp (mV) | -445.9 | -400.8 | -489.7 | |
| lsb_top_pct (%) | 1.82 | 1.60 | 2.07 | 5 |
| node B parasitic Cp (fF) | 35.6 | 35.4 | 35.4 | |
| lsb_state_error_mv (mV) | 0.31 | 1.05 | 0.26 | 5 |

Node B's parasitic on the whole block is 5.5 fF above that of the array alone, 0.3 points over the design target of 2 % at ff_cold on which the INL budget rests, and well inside the 5 % limit. Most of the difference is node B's route down to its reset, the reset's junctions and its coupling to vcm.

Source: `signoff run signoff/cdac8_sky130.toml` at the commit that hung the resets from the top of row 0. The P side's settling at tt and ff_cold is set by an overshoot. Node A's step kicks the other a halves' plates, held at vrefp by their p switches, and their slower recovery sets the tail. In an ngspice run of a copy of the ff_cold settling deck that wrote out the plates' waveforms, made before node B's reset was resized, msb3a_p dropped from 1.98 V to 1.785 V, and held plates reached 2.135 V and -0.13 V, outside the rails but short of forward-biasing a junction.

### Hand comparisons

`studies/settling_hand.py` compares the settling figure with a single-pole estimate, the driver delay measured in the run plus ln 128 times the switch resistance times the load the plate drives. The resistances come from `studies/settling_hand.sp` on the extracted `msb_a_switch_8` (`signoff sim studies/settling_hand.toml settling_switch --corner tt,ss_hot,ff_cold`), and the load from the extracted block netlist, the plate's capacitance to node A in series with the rest of node A plus the plate's wiring to held nets. The P side moves on eight n switches and the N side on eight p switches.

| corner | n switches (Ohm) | p switches (Ohm) | load (C0) | hand (ns) | simulated (ns) |
|---|---|---|---|---|---|
| tt | 291 | 453 | 7.54 | 2.99 | 2.89 |
| ss_hot | 511 | 575 | 7.35 | 4.26 | 4.20 |
| ff_cold | 193 | 373 | 7.77 | 2.20 | 2.23 |

The script fails past 20 %, which a factor of 2 in either term or the two switch kinds swapped between the sides (at tt and ff_cold) exceeds.

`studies/parasitic_hand.py` sums every extracted capacitance on node B that is neither to an LSB plate nor to node A, and adds the reset switches' junctions and gate overlaps from the model's area and perimeter terms at the corner. At ff_cold node B has 31.0 fF of wiring to vss, 1.4 fF to vcm, 0.7 fF to sample_top, vdd and the MSB plates, and 2.2 fF in the reset, 35.4 fF in all, against 35.4 fF from the bench. At ss_hot the bench reads 1.2 % low, because the off p switch of each b half passes the vrefp drive on through its subthreshold transconductance at 125 C. The script fails past 5 %.

## SG13G2

The same code draws `cdac8` on SG13G2, with the floorplan, rows, bands and ports above. The block is 452.94 um wide and 391.43 um tall, 177,294 um2 or 88,647 um2 a side in `signoff run signoff/cdac8_sg13g2.toml` on commit 5a7d14e, against the goal of 50,000 um2. The array sets the width, and alone it takes 98,003 um2 for both sides, 98 % of the goal, because the TopMetal1 channel makes each tile 23.88 um wide. The area goal stays open in `signoff/pending`.

The layers by role come from the kit's switch and block rules.

| role | SKY130 | SG13G2 |
|---|---|---|
| band tracks | met3, 0.4 um at a 0.8 um pitch | Metal3, 0.3 um at a 0.6 um pitch |
| risers from the cells' lines and beside the axis | met4, 0.4 um wide | Metal4, 0.3 um wide |
| collector lanes below the array | met1 | Metal2 |
| node routes down to the resets | met4, with met4 shield lines over a met3 plane | TopMetal1, with TopMetal1 shield lines over a Metal5 plane |
| drop onto a reset's drain strap | via3 onto met3 | TopVia1, Metal5, Via4, Metal4 and Via3 onto Metal3 |
| switch ring | tap contacted to li1, tied to the ground rail by an mcon and a met1 strap | Activ in pSD contacted to Metal1, tied to the ground rail by a Metal1 strap |

The array's collectors are Metal3 on SG13G2, the layer of the bands, so they cannot come down through the bands on their own layer. Each collector drops through a Via2 to Metal2 inside its pin at the array's lower edge, runs down on Metal2 under the bands, and climbs back through a Via2 onto its track.

The array's routes are TopMetal1, so node A and node B come down to their resets on TopMetal1 in their shields and drop onto the reset's Metal3 drain strap through TopVia1, Metal5, Via4, Metal4 and Via3, with a pad on each metal between. The routes then pass above the Metal4 risers, and only the drop's Metal4 pad is kept clear of them. As on SKY130, the reset's drains are the only part of node A or node B outside the shield.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| msb_settle_ns (ns) | 2.81 | 4.84 | 1.84 | 5 |
| lsb_top_pct (%) | 3.36 | 3.06 | 3.71 | 5 |
| lsb_state_error_mv (mV) | 0.05 | 0.67 | 0.02 | 5 |

Source: `signoff run signoff/cdac8_sg13g2.toml` in the CI run of commit 04330bc, at the SG13G2 corners of 1.2 V at tt, 1.08 V at ss_hot and 1.32 V at ff_cold, with the settling deck at a 10 ps step. The SG13G2 settling and parasitic decks run ngspice's KLU solver, because the default solver fails gmin stepping on the block's operating point and falls back on slow source stepping.

Pair 7 settles 0.16 ns inside the limit at ss_hot. Node B's parasitic on the whole block is 3.71 % at ff_cold, 0.32 points over that of the array alone, and inside the 5 % limit but not the 2 % design target.
