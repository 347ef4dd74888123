# cdac8 switches

The bottom plates of cdac8 are driven by unit-scaled switches. Each half of an MSB pair has three switches, to its side's input, to `vrefp` and to `vrefn`, and each half of an LSB pair has two, to `vrefp` and to `vrefn`. A bit of n units has n unit switches in parallel on each of its paths, so every bit settles with the same time constant. This page records the device templates, the switch cells and the sizing study that fixes the unit switch on SKY130, and its last section gives what differs on SG13G2. The rows of switch cells under the array and their wiring are described with the whole block in `doc/cdac8_block.md`.

## Device templates and logic cells

The library draws its own SKY130 transistors, because the kit's KLayout PCells do not load. Each template is tried alone in a test cell that passes drc and lvs in `signoff run signoff/cdac8_sky130.toml` before any block uses it.

| cell | contents |
|---|---|
| `nfet_test` | a two-finger sky130_fd_pr__nfet_01v8, 1 x 0.15 um a finger, with its substrate tap and a met2 source strap |
| `pfet_test` | the same pfet in its n-well, with a well tap |
| `inv_test` | inverter, n 0.42 um and p 0.84 um |
| `nor2_test` | two-input NOR |
| `nand2_test` | two-input NAND |
| `tgate_test` | transmission gate with separate n and p gates, 0.84 um each |

A logic cell is one row. Its n devices sit over a tapped met1 ground rail and its p devices under a tapped met1 supply rail in the n-well, and the gates are contacted on li1 in the band between the rows, where the inputs are pins. An output that lies in one column crosses the band on li1, and one that lies in several columns joins them on met1 above the gate contacts.

## Break-before-make driver

Each switch gate waits, through a short delay, for the other switch's own gate to turn off. For a half with two switches and a request c (high for `vrefn`):

| node | function |
|---|---|
| cb | not c |
| gn, the n switch gate | NOR(cb, dp) |
| pen | NOR(c, dn) |
| gp, the p switch gate | not pen |
| dn | gn through two inverters |
| dp | gp through three inverters |

The delays are taken from the switch gates themselves rather than from the logic before their buffers, because a buffer loaded by eight unit switches is the slowest stage. A first version that took them from before the buffer overlapped by 25 to 40 ps at every corner in a run of the study below made before the change.

## Unit switch sizing

`studies/switch_sizing.py` simulates one side of cdac8 with every plate on its unit-scaled switches, the kit's MIM units, 30 fF of node B parasitic and the driver above built from the library's inverter and NOR2 netlists at the switch cells' widths (n 0.84 um, p 2.0 um), at the three corners of the specification. Pair 7's a half moves from `vrefp` to `vrefn`, and the script measures the time from the request until node A stays within 0.5 LSB (1/128 of the step) of its final value, and the time between the p switch's gate reaching 0.4 V below the supply and the n switch's gate passing 0.4 V.

| corner | n unit on-resistance (kOhm) | p unit on-resistance (kOhm) | pair 7 step at node A (mV) | settled to 0.5 LSB (ns) | break before make (ps) |
|---|---|---|---|---|---|
| tt | 2.32 | 3.62 | 453.5 | 1.84 | 80 |
| ss_hot | 4.08 | 4.58 | 408.1 | 2.51 | 125 |
| ff_cold | 1.55 | 3.01 | 498.8 | 1.35 | 55 |

The unit switches are n 0.42 um and p 1.0 um by 0.15 um. At ss_hot pair 7's eight unit n switches give 510 Ohm, and its 8 C0 of 151.6 fF face the rest of node A's 31.8 C0, so the plate sees 6.0 C0 in series, 0.91 pF, and the time constant is 0.46 ns. Settling to 1/128 takes ln 128 = 4.85 time constants, 2.25 ns. The other 0.26 ns of the 2.51 ns simulated are the driver's delay and the return path through the other plates' switches. The specification allows 5 ns. The break-before-make margin is smallest at ff_cold, where the gates are fastest.

## Switch cells

A switch cell holds the switches of one half with their driver and the half's request logic. An a half rests at `vrefp` in the recycling state and its request moves it to `vrefn`, and a b half the other way. An LSB half keeps its recycling state while `sample` is high, whatever its request. The block is to wire `dn[k]` and `up[k]` to the halves' requests as the switching sequence gives them.

| cell | half | units | switches |
|---|---|---|---|
| `lsb_a_switch_1` | LSB, a | 1 | `vrefp`, `vrefn` |
| `lsb_b_switch_4` | LSB, b | 4 | `vrefp`, `vrefn` |
| `msb_a_switch_8` | MSB, a | 8 | `vrefp`, `vrefn`, and a transmission gate to `vin` |
| `msb_b_switch_1` | MSB, b | 1 | the same |
| `reset_switch_8` | a top-plate node | 8 | a transmission gate to `vcm` while `t`, `sample_top` in the block, is high |

| port | meaning |
|---|---|
| req | the half's request |
| sample | LSB cells, holds the recycling state while high |
| s | MSB cells, sample, high while the plate follows `vin` |
| vin | MSB cells, the side's input |
| plate | the half's bottom plate |
| vrefp, vrefn | references |
| t, node, vcm | reset cell, its control, the top-plate node and the level it is reset to |
| vdd, vss | supplies of the driver, the wells and the substrate |

The request logic gives the driver its c input, high for `vrefn`.

| half | c |
|---|---|
| LSB, a | NOR(not req, sample) |
| LSB, b | NAND(req, not sample) |
| MSB, a | req, through two inverters |
| MSB, b | not req |

The MSB driver adds the input switch to the break-before-make rule. With sb and cb the inverses of s and c, and poff, noff and inoff high once the p, n and input switches' own gates are off (gp through two inverters, gn through three, the input switch's p gate through two):

| gate | function |
|---|---|
| gn | NOR(NAND(sb, c), NAND(poff, inoff)) |
| gp | not NOR(NAND(sb, cb), NAND(noff, inoff)) |
| gin, its inverse on the p device | NOR(sb, NAND(poff, noff)) |

`tests/test_devices.py` settles each cell's logic for every state of its inputs and finds exactly the switch of that state on.

The driver is one row of the library's logic cells, with n devices of 0.84 um and p devices of 2.0 um. Above it a channel of met3 tracks, one for each net with two or more pins and one for each port, carries the driver's nets, reached from each pin by a met2 riser. A port's track runs the whole width of the cell. The switches sit beyond the end of the row above the channel, mirrored so that their gate bars face it. Their sources join on met1 bars, the reference and input pins, each of which rises to a met2 line of its own above the switches, across the whole cell. Their drains join on a met3 strap, the `plate` pin (`node` in the reset cell), which runs on to the cell's left edge. The block drops onto these lines wherever its risers find room. Each n switch has a substrate tap beside it and each p switch a well tap, tied to the rails through the channel. All five cells pass drc, lvs and extraction in `signoff run signoff/cdac8_sky130.toml`.

The `lsb_switch` bench (`benches/sky130/lsb_switch.sp`) drives the extracted `lsb_b_switch_4` into 400 fF, four units against the rest of node A, and measures the time from each edge of the request until the plate stays within 1/128 of the span from its new reference. The `msb_switch` bench (`benches/sky130/msb_switch.sp`) drives the extracted `msb_a_switch_8` into 800 fF with `vin` at half the supply, and measures the same after s falls and after the request rises. The project rows `lsb_switch_settling` and `msb_switch_settling` hold them to the 5 ns of the MSB settling row.

| corner | lsb_b_switch_4 settled (ns) | charge from the reference being left (fC) | msb_a_switch_8 settled (ns) |
|---|---|---|---|
| tt | 2.89 | 2.58 | 2.75 |
| ss_hot | 3.82 | 2.37 | 4.42 |
| ff_cold | 2.39 | 2.79 | 2.17 |

Source: `signoff run signoff/cdac8_sky130.toml`, and `signoff sim signoff/cdac8_sky130.toml lsb_switch` at each corner for the charge. With minimum driver devices (n 0.42 um, p 1.0 um) and without the request logic, the eight-unit MSB cell took 5.09 ns at ss_hot in `signoff sim signoff/cdac8_sky130.toml msb_switch --corner ss_hot` before the change, so the drivers were doubled. The switches alone account for about half of the time at ss_hot: eight n units give 510 Ohm, so 800 fF settle to 1/128 in 4.85 x 0.41 = 2.0 ns, and the rest is the logic ahead of the switches and the driver charging their gates through the extracted wiring. The charge drawn from the reference that the plate leaves is under 0.4 % of the 720 fC that the four-unit plate moves.

## Area

`studies/switch_row_area.py` builds the sixteen switch cells of one side, the fourteen halves and the two resets, and adds up their bounding boxes, 19,450 um2 in a run of the study on the cells as they are now, with the ports' full-width tracks and lines. The MSB cells are about twice as wide as their switches need, because the switches sit beyond the end of the driver row. Two of them still fit side by side in a row of the block, so the block keeps them as they are.

## SG13G2

On SG13G2 the switch cells have the same driver, request logic, ports and arrangement, built from the kit's own devices. The library draws no SG13G2 transistor. It takes nmos and pmos, which draw sg13_lv_nmos and sg13_lv_pmos with 0.13 um gates, and the ptap1 and ntap1 taps from the kit's SG13_dev PCells, as it takes cmim for the array's unit. `culvert_grid.kits.pcells` runs them under `klayout -zz -r culvert_grid/kits/draw_pcells.py` with KLAYOUT_PATH set to the kit's klayout folder, because the PCell library does not import into the pip klayout module. Each variant comes back flattened to rectangles, with a table of its shapes, and is kept under `build/pcells` by its parameters and the runner's text. The build stops if a PCell draws a shape that is not a rectangle or one on a layer that the kit does not name.

`culvert_grid.primitives.pcell_devices` wraps them as the transistor, tap, guard ring and via stack templates. A transistor is one PCell of several fingers. Because the PCell goes on without contacts where it cannot draw a finger, the template counts the gates and contacted metal columns it drew and stops on a shortfall, and finger widths must be a multiple of 10 nm. The template adds the gate contacts above the diffusion, a poly bar over them and a Metal1 bar of at least the first metal's least area. A substrate tap is a ptap1 0.3 um across, and a well tap an ntap1 1 um across, for the width rule of the nBuLay that it draws. `culvert_grid.primitives.pcell_logic` builds the one-row logic cells from the same PCells, each row one PCell with a finger a gate, over tap PCells under 0.52 um Metal1 rails. With no local interconnect, the gates are contacted on poly pads at two levels of the 1.14 um band between the rows, the nets cross the band on Metal1, and the pins are Metal1 pads. The six test cells of the first table try these templates at the same widths with the SG13G2 devices, and `signoff run signoff/cdac8_sg13g2.toml` checks them and the five switch cells as cells of their own.

| item | SKY130 | SG13G2 |
|---|---|---|
| unit switch, n and p | 0.42 um and 1.0 um by 0.15 um | 0.42 um and 1.0 um by 0.13 um |
| driver devices, n and p | 0.84 um and 2.0 um | 0.5 um and 1.0 um |
| channel tracks | met3, 0.4 um at a 0.8 um pitch | Metal3, 0.3 um at a 0.6 um pitch |
| driver pins | li1, reached through an mcon and a met1 landing | Metal1, which takes the Via1 directly |
| second-metal landing round a channel via | 90 nm on each side | 5 nm beside and 50 nm beyond |
| ground riser of the channel | in the first cell's supply column | from the ground rail carried 0.5 um past the row's left end |
| substrate tap of an n switch | as long as the diffusion | 1 um, centred on the diffusion |
| gate pin of a switch | over the first gate's centre | 15 nm right of the first gate's centre |
| drain strap | across the middle of the n diffusion | 40 nm above the middle of the n diffusion |
| space between switches | 0.6 um | 0.8 um |

The logic cells' Metal1 pins take the channel's Via1 directly, so the Metal2 landings are the least that the vias need. The first cell's input pin lies too near its supply column for a ground riser there, so the ground rail runs on past the row's left end and rises beyond it. A ptap1 shorter than 1 um falls below the least pSD area. The gate pin's via sits right of the first gate, so that the Metal1 bar over the gate contacts encloses it by a full endcap on one side, and the drain strap sits above the middle of the n diffusion to stay clear of the gate pin below it.

The unit switches keep their SKY130 widths, and the sizing study above runs on SKY130 only. The `lsb_switch` and `msb_switch` benches of `benches/sg13g2/` drive the extracted cells into 455 fF and 910 fF, four and eight 151.6 fF units, each load seen as 0.75 of its units against the rest of node A, and the same rows hold them to 5 ns.

| corner | lsb_b_switch_4 settled (ns) | msb_a_switch_8 settled (ns) |
|---|---|---|
| tt | 2.20 | 2.71 |
| ss_hot | 3.56 | 4.40 |
| ff_cold | 1.52 | 1.85 |

Source: `signoff run signoff/cdac8_sg13g2.toml` on commit 5a7d14e, at 1.2 V at tt, 1.08 V at ss_hot and 1.32 V at ff_cold.
