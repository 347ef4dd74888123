# cdac8 switches on SKY130

The bottom plates of cdac8 are driven by unit-scaled switches. Each half of an MSB pair has three switches, to its side's input, to `vrefp` and to `vrefn`, and each half of an LSB pair has two, to `vrefp` and to `vrefn`. A bit of n units has n unit switches in parallel on each of its paths, so every bit settles with the same time constant. The switch cell of an LSB half is drawn and signed off, and the MSB halves' cells, the switch row and the whole cdac8 block are not drawn yet. This page records the parts that are, and the sizing study that fixes the unit switch.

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

The delays are taken from the switch gates themselves rather than from the logic before their buffers, because a buffer loaded by eight unit switches is the slowest stage. A first version that took them from before the buffer overlapped by 25 to 40 ps at every corner in the study below.

## Unit switch sizing

`studies/switch_sizing.py` simulates one side of cdac8 with every plate on its unit-scaled switches, the kit's MIM units, 30 fF of node B parasitic and the driver above built from the library's inverter and NOR2 netlists, at the three corners of the specification. Pair 7's a half moves from `vrefp` to `vrefn`, and the script measures the time from the request until node A stays within 0.5 LSB (1/128 of the step) of its final value, and the time between the p switch's gate reaching 0.4 V below the supply and the n switch's gate passing 0.4 V.

| corner | n unit on-resistance (kOhm) | p unit on-resistance (kOhm) | pair 7 step at node A (mV) | settled to 0.5 LSB (ns) | break before make (ps) |
|---|---|---|---|---|---|
| tt | 2.32 | 3.62 | 453.5 | 1.95 | 85 |
| ss_hot | 4.08 | 4.58 | 408.1 | 2.67 | 145 |
| ff_cold | 1.55 | 3.01 | 498.8 | 1.44 | 45 |

The unit switches are n 0.42 um and p 1.0 um by 0.15 um. At ss_hot pair 7's eight unit n switches give 510 Ohm, and its 8 C0 of 151.6 fF face the rest of node A's 31.8 C0, so the plate sees 6.0 C0 in series, 0.91 pF, and the time constant is 0.46 ns. Settling to 1/128 takes ln 128 = 4.85 time constants, 2.25 ns. The other 0.42 ns of the 2.67 ns simulated are the driver's delay and the return path through the other plates' switches. The specification allows 5 ns. The break-before-make margin is smallest at ff_cold, where the gates are fastest.

## LSB half switch cell

`lsb_switch_1` and `lsb_switch_4` are the switches of an LSB half of one and four units with their break-before-make driver. The driver is one row of the library's logic cells, with n devices of 0.42 um and p devices of 1.0 um. Above it a channel of met3 tracks, one a net, carries the driver's nets, reached from each pin by a met2 riser. The two switches sit beyond the end of the row above the channel, mirrored so that their gate bars face it. Their sources join on met1 bars, the `vrefn` and `vrefp` pins, and their drains on a met2 strap, the `plate` pin. A substrate tap beside the n switch and a well tap beside the p switch are tied to the rails through the channel. Both cells pass drc, lvs and extraction in `signoff run signoff/cdac8_sky130.toml`.

| port | meaning |
|---|---|
| c | request, high for `vrefn` |
| plate | the half's bottom plate |
| vrefp, vrefn | references |
| vdd, vss | supplies of the driver, the wells and the substrate |

The `lsb_switch` bench (`benches/sky130/lsb_switch.sp`) drives the extracted `lsb_switch_4` into 400 fF, four units against the rest of node A, and measures the time from each edge of c until the plate stays within 1/128 of the span from its new reference. The project row `lsb_switch_settling` holds it to the 5 ns of the MSB settling row.

| corner | settled (ns) | charge from the reference being left (fC) |
|---|---|---|
| tt | 3.00 | 2.56 |
| ss_hot | 4.13 | 2.37 |
| ff_cold | 2.48 | 2.78 |

Source: `signoff sim signoff/cdac8_sky130.toml lsb_switch` at each corner. The switches alone account for less than half of the time at ss_hot: four n units give 1.02 kOhm, so 400 fF settle to 1/128 in 4.85 x 0.41 = 2.0 ns. The rest is the driver, whose minimum gates charge the switch gates slowly through the extracted wiring, so the drivers of the block's larger bits need buffers sized with their switches before pair 7 can meet the 5 ns row. The charge drawn from the reference that the plate leaves is under 0.4 % of the 720 fC that the plate moves.
