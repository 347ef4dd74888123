# cdac8 datasheet

cdac8 is an 8-bit differential capacitive DAC for a SAR ADC, built as the series-split array of "Linearity Analysis on a Series-Split Capacitor Array for High-Speed SAR ADCs" (sections 3.1 and 3.2) with charge-recycling switching. Each side has four MSB pairs of 8, 4, 2 and 1 units on node A, an attenuation capacitor of 2 units from node A to node B, and three LSB pairs of 4, 2 and 1 units on node B. The same library code draws it on SKY130 and on SG13G2. The unit is an 8 x 8 um MIM capacitor on SKY130 (sky130_fd_pr__cap_mim_m3_1), 132.8 fF at the typical corner, and a 10 x 10 um cap_cmim on SG13G2, 151.6 fF at the typical corner. The input is sampled on the MSB bottom plates only, and the LSB array rests in the recycling state through sampling, so node B stays inside the rails.

![cdac8 on SKY130](cdac8.png)

The block is 270.74 x 349.34 um on SKY130 and 452.94 x 391.43 um on SG13G2, the capacitor array on top and the two sides' switch rows below it in their own guard ring. `doc/cdac8_block.md` describes the floorplan, `doc/cdac8_array.md` the array and `doc/cdac8_switches.md` the switch cells.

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

## Operation

While `sample` and `sample_top` are high, nodes A and B sit at vcm, the MSB bottom plates follow their side's input, and every LSB a half rests on vrefp and every b half on vrefn whatever the requests. `sample_top` falls first and `sample` a little later. The MSB plates then leave the input and join the recycling state, every a half on vrefp and every b half on vrefn. Nodes A and B follow the plates, so the comparator takes the first decision from topp and topn only once node A has settled, not as `sample` falls. For each later decision the SAR logic raises one request of the next pair, from pair 7 down to pair 1, and holds it until the next sample. No half moves back during a conversion.

| request | P side | N side |
|---|---|---|
| dn[k] | the a half moves from vrefp to vrefn | the b half moves from vrefn to vrefp |
| up[k] | the b half moves from vrefn to vrefp | the a half moves from vrefp to vrefn |

Pairs 7 to 4 are msb4 to msb1 and pairs 3 to 1 are lsb3 to lsb1. The input full scale is 31.75/30 of the reference span on each side, because the input is sampled on 30 of the 31.75 units seen at node A.

The benches drive the block as in the table below, and every figure of this datasheet holds under these conditions only. With the references at the rails, the lowest and highest codes need inputs beyond the rails, because of the 31.75/30 full scale.

| condition | level or time |
|---|---|
| vrefp | vdd |
| vrefn | vss |
| vcm | vdd/2 |
| common mode of vinp and vinn | vcm |
| `sample` falls | 0.5 ns after `sample_top` (1 ns in the hold bench) |
| first request rises | 5 ns after `sample` falls, or later |
| start of each conversion | a complete reset, the DC operating point with `sample` and `sample_top` high |

## Specification

Every figure is measured on the extracted block, on SKY130 by one run of `signoff run signoff/cdac8_sky130.toml` on commit 2006518 and on SG13G2 by one run of `signoff run benches/sg13g2/cdac8_full.toml` on commit 04330bc, which holds every bench of `signoff/cdac8_sg13g2.toml` and the linearity, carry and charge benches besides. Each ran at the kit's corners and the rows with samples also on 40 mismatch samples at tt. The table gives the worst value and where it was found.

| corner | SKY130 | SG13G2 |
|---|---|---|
| tt | 1.8 V, 27 C | 1.2 V, 27 C |
| ss_hot | 1.62 V, 125 C, high R and C | 1.08 V, 125 C, wcs R and C |
| ff_cold | 1.98 V, -40 C, low R and C | 1.32 V, -40 C, bcs R and C |

| row | limit | SKY130 worst | at | SG13G2 worst | at | status |
|---|---|---|---|---|---|---|
| dnl, largest DNL over all codes | at most 0.5 LSB | 0.065 LSB | tt, sample 19 | 0.226 LSB | tt, sample 22 | met |
| inl, largest INL, endpoint fit | at most 0.5 LSB | 0.096 LSB | tt, sample 19 | 0.356 LSB | tt, sample 34 | met |
| atten_gain_error, LSB segment's full-scale error | at most 1 LSB | 0.049 LSB | tt, sample 4 | 0.192 LSB | tt, sample 17 | met |
| dnl_corners | at most 0.5 LSB | 0.061 LSB | ff_cold | 0.212 LSB | ff_cold | met |
| inl_corners | at most 0.5 LSB | 0.095 LSB | ff_cold | 0.379 LSB | ff_cold | met |
| atten_gain_error_corners | at most 1 LSB | 0.049 LSB | ff_cold | 0.201 LSB | ff_cold | met |
| msb_settling, pair 7 settles to 0.5 LSB | at most 5 ns | 4.20 ns | ss_hot | 4.84 ns | ss_hot | met |
| lsb_top_parasitic, node B parasitic of the LSB array | at most 5 % | 2.07 % | ff_cold | 3.71 % | ff_cold | met |
| carry_dnl, DNL at the major carries at transistor level | at most 0.5 LSB | 0.060 LSB | ff_cold | 0.212 LSB | ff_cold | met from a complete reset |
| sndr, behavioural, stretch | at least 48 dB | 49.76 dB | tt, sample 29 | 49.31 dB | tt, sample 11 | met |
| reference_charge, against a binary-weighted array, stretch | at most 1 | 0.149 | ff_cold | 0.166 | ff_cold | met |
| atten_gain_error_target, atten_gain_error without mismatch against the design target | at most 0.1 LSB | 0.049 LSB | ff_cold | 0.201 LSB | ff_cold | met on SKY130, open on SG13G2 |
| sample_settling, nodes A and B and the MSB plates in the second of two conversions | at most 10 ns | | | | | open |
| device_stress, each device's margin to its oxide's rated voltage | at least 0 mV | | | | | open |
| area per side, goal | at most 50,000 um2 | 47,290 um2 | | 88,647 um2 | | met on SKY130, open on SG13G2 |

The project adds rows of its own in the same runs. The sky130_fd_pr rows exist on SKY130 only, where the kit ships a second MIM mismatch figure.

| row | limit | SKY130 worst | at | SG13G2 worst | at | status |
|---|---|---|---|---|---|---|
| dnl_fd_pr, DNL with the sky130_fd_pr MIM mismatch, 40 seeds | at most 0.5 LSB | 0.271 LSB | ff_cold | | | met |
| inl_fd_pr, INL with the same draws | at most 0.5 LSB | 0.218 LSB | ff_cold | | | met |
| node_b_rails, node B's margin to the rails at codes 15, 16, 239 and 240 | at least 0 mV | 111.7 mV | ss_hot | 80.1 mV | ss_hot | met |
| lsb_recycling_hold, LSB plates with every request held high | at most 5 mV | 1.05 mV | ss_hot | 0.67 mV | ss_hot | met |

The rows sample_settling and device_stress stay open on both kits in `signoff/pending`, because the sampling bench that measures them is not built yet. On SG13G2 atten_gain_error_target stays open until node B's compensation is drawn, and the area goal stays open too. The 1.64 um width and space of TopMetal1 make the SG13G2 tile 23.88 um wide against 13.6 um on SKY130, so its array alone takes 49,001 um2 a side.

An ideal converter gives 49.75 dB with this FFT (`tests/test_model.py`), so the measured weights cost no SNDR that the row can see.

## Linearity

The linearity bench measures each half's step at node A of both sides, one request at a time, and converts a fine input ramp with those weights in the behavioural SAR loop (`culvert_grid.model`). DNL and INL are in LSB of an endpoint fit over all 255 thresholds.

![DNL and INL at tt](cdac8_linearity_tt.png)

![DNL and INL at ff_cold](cdac8_linearity_ff_cold.png)

The plots are drawn by `scripts/plot_linearity.py` from the nominal SKY130 runs at tt and ff_cold of the same sign-off run. The error repeats every 16 codes, the LSB segment's span, and its size is set by node B's parasitic and the attenuation capacitor's coupling, which scale the LSB segment against the MSB pairs. On SG13G2 node B's parasitic is about twice SKY130's in femtofarads and 3.71 % of the LSB array at ff_cold against 2.07 %, and the DNL and INL without mismatch at ff_cold are 3.5 and 4 times SKY130's.

| figure | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| DNL, no mismatch (LSB) | 0.054 | 0.051 | 0.061 | 0.192 | 0.176 | 0.212 |
| INL, no mismatch (LSB) | 0.085 | 0.083 | 0.095 | 0.345 | 0.316 | 0.379 |
| LSB segment gain error (LSB) | 0.045 | 0.042 | 0.049 | 0.182 | 0.167 | 0.201 |
| DNL at the major carries, transistor level (LSB) | 0.054 | 0.048 | 0.060 | 0.192 | 0.175 | 0.212 |
| node B margin to the rails (mV) | 125.3 | 111.7 | 139.0 | 90.2 | 80.1 | 100.9 |
| reference charge against a binary-weighted array | 0.144 | 0.139 | 0.149 | 0.160 | 0.155 | 0.166 |

## Known limitation

The resets of nodes A and B are unit-scaled transmission gates, eight units on node A and four on node B, which conduct weakly at vdd/2. From the extremes a conversion leaves, node B is still 0.23 V from vcm 5 ns after `sample_top` rises (`tests/test_reset_speed.py`, on the schematic cells with each node's capacitance, tt). With 40 ns of sampling a conversion that follows another therefore fails, because its comparison levels depend on the conversion before, and its DNL at the major carries misses 0.5 LSB at tt and ss_hot. The first conversion after power-up fails the same way. The figures of the specification table hold for a conversion from a complete reset. On SKY130 at the slow and cold crossing, ss at 1.62 V and -40 C, the resets do not settle, so conversions in a row fail there. The other crossings are not run yet.

The weakness is listed as the miss `culvert:miss:reset_settles_slowly` until larger or boosted resets are drawn. The SG13G2 resets are drawn the same way.
