# SKY130 unit capacitor sizing

The unit capacitor C0 of cdac8 on SKY130 is a square sky130_fd_pr__cap_mim_m3_1. This study compares four sides (4, 6, 8 and 10 um of capm) against three limits. They are the mismatch that sets DNL and INL, the node B parasitic, and the array area. The chosen unit is 8 x 8 um.

Every figure in this document was printed by one run of the study script, except the extracted parasitic of the built array, which names its own run.

```
PDK_ROOT=/path/to/pdk PYTHONPATH=. python studies/unit_sizing.py --seed 1 --samples 2000
```

The run reads the SKY130 model files under `$PDK_ROOT/sky130A`, runs ngspice once and takes about 25 s. The script stops with an error if a model file no longer has the expected form, if the 4 x 4 um unit does not come out at 34.45, 29.27 and 40.18 fF, or if ngspice disagrees with the parameter files by more than 0.1 %.

## Unit capacitance

C0 follows the combined library's model, C = ca (w + dw)(l + dw), with `sw_cap_mim_ca` and `sw_cap_mim_dw` read from `parameters_cap_nom.spice`, `parameters_cap_low.spice` and `parameters_cap_high.spice` at corner_factor = 1. The typical corner uses ca = 2.000 fF/um2 and dw = 0.150 um, the low corner 1.780 fF/um2 and 0.055 um, and the high corner 2.230 fF/um2 and 0.245 um.

| side (um) | typical (fF) | low (fF) | high (fF) |
|---|---|---|---|
| 4 | 34.45 | 29.27 | 40.18 |
| 6 | 75.65 | 65.26 | 86.97 |
| 8 | 132.84 | 115.49 | 151.60 |
| 10 | 206.05 | 179.96 | 234.06 |

Source: studies/unit_sizing.py, run with seed 1.

One value was also simulated. An AC analysis at 1 MHz of one sky130_fd_pr__cap_mim_m3_1 with w = 8 and l = 8, with the combined library at tt and one ngspice thread, gave 132.845 fF, equal to the parameter figure to the printed precision.

## Mismatch

The two SKY130 model sets give different MIM mismatch. The combined library, which signoff simulates, scales `sw_mm_cmim` = 0.47 % um by the square root of its effective area (w + 0.150)(l + 0.150). The sky130_fd_pr model applies 2.8 % um to its own effective area (w - 0.025)(l - 0.025), with `m3_dw` = -0.025 um and the typical `tol_m3` of zero. The unit sigma is the coefficient divided by the effective side.

The largest mismatch DNL of a series-split array falls at the step below the MSB transition ("Linearity Analysis on a Series-Split Capacitor Array for High-Speed SAR ADCs", section 3.3). The study therefore reports the sigma of DNL at codes 127 and 128 and of INL at the transition into code 128, found in two ways.

- The first-order sigma moves each half and each attenuation capacitor of both sides in turn, takes the change in the transition levels computed directly from the bit steps of `culvert_grid.model`, and weights each sensitivity by the square root of the capacitor's unit count times the unit sigma.
- The Monte Carlo draws 2000 arrays of both sides with one unit sigma per unit capacitor, converts a ramp of 128 points per LSB with the behavioural SAR loop, and takes DNL and INL by code density with an endpoint fit over codes 1 to 254.

Both add a node B parasitic of 0.28 C0 on each side, the design target of 2 % of 14 C0. The seed gives the same normalised unit errors for every size and figure.

| model | side (um) | unit sigma (%) | DNL 127, first order (LSB) | DNL 128, first order (LSB) | INL 128, first order (LSB) | DNL 127, Monte Carlo (LSB) | DNL 128, Monte Carlo (LSB) | INL 128, Monte Carlo (LSB) |
|---|---|---|---|---|---|---|---|---|
| combined | 4 | 0.113 | 0.025 | 0.025 | 0.018 | 0.025 | 0.026 | 0.018 |
| combined | 6 | 0.076 | 0.017 | 0.017 | 0.012 | 0.017 | 0.018 | 0.012 |
| combined | 8 | 0.058 | 0.013 | 0.013 | 0.009 | 0.013 | 0.013 | 0.010 |
| combined | 10 | 0.046 | 0.010 | 0.010 | 0.007 | 0.011 | 0.011 | 0.008 |
| sky130_fd_pr | 4 | 0.704 | 0.156 | 0.156 | 0.110 | 0.154 | 0.159 | 0.109 |
| sky130_fd_pr | 6 | 0.469 | 0.104 | 0.104 | 0.073 | 0.103 | 0.106 | 0.073 |
| sky130_fd_pr | 8 | 0.351 | 0.078 | 0.078 | 0.055 | 0.077 | 0.079 | 0.055 |
| sky130_fd_pr | 10 | 0.281 | 0.062 | 0.062 | 0.044 | 0.061 | 0.063 | 0.044 |

Source: studies/unit_sizing.py, run with seed 1 and 2000 samples.

The linearity rows of signoff use 40 mismatch samples and every sample must hold 0.5 LSB of DNL and of INL. A Monte Carlo sample passes when its largest |DNL| and largest |INL| are both at most 0.5 LSB. The probability that a 40-sample set passes is the pass fraction to the 40th power, and the lower bound is the 95 % one-sided Clopper-Pearson bound on the pass fraction, raised to the same power. The INL medians near 0.23 LSB are mostly the systematic node B parasitic.

| model | side (um) | largest \|DNL\|, median | largest \|DNL\|, 99 % | largest \|DNL\|, worst | largest \|INL\|, median | largest \|INL\|, 99 % | largest \|INL\|, worst | failing samples | 40-sample set passes | 95 % lower bound |
|---|---|---|---|---|---|---|---|---|---|---|
| combined | 4 | 0.141 | 0.188 | 0.219 | 0.227 | 0.250 | 0.258 | 0 | 1.000 | 0.942 |
| combined | 6 | 0.141 | 0.164 | 0.187 | 0.227 | 0.242 | 0.250 | 0 | 1.000 | 0.942 |
| combined | 8 | 0.133 | 0.156 | 0.164 | 0.227 | 0.242 | 0.242 | 0 | 1.000 | 0.942 |
| combined | 10 | 0.133 | 0.148 | 0.164 | 0.234 | 0.234 | 0.242 | 0 | 1.000 | 0.942 |
| sky130_fd_pr | 4 | 0.258 | 0.539 | 0.727 | 0.281 | 0.449 | 0.631 | 33 | 0.514 | 0.411 |
| sky130_fd_pr | 6 | 0.211 | 0.399 | 0.523 | 0.250 | 0.355 | 0.482 | 1 | 0.980 | 0.909 |
| sky130_fd_pr | 8 | 0.188 | 0.328 | 0.422 | 0.242 | 0.307 | 0.406 | 0 | 1.000 | 0.942 |
| sky130_fd_pr | 10 | 0.180 | 0.281 | 0.367 | 0.234 | 0.289 | 0.367 | 0 | 1.000 | 0.942 |

Source: studies/unit_sizing.py, run with seed 1 and 2000 samples. DNL and INL are in LSB.

With the sky130_fd_pr figure, a 4 x 4 um unit fails 33 of 2000 samples and about one 40-sample set in two fails. With the combined figure no size fails a sample.

## Node B parasitic

Parasitic capacitance Cp on node B changes the weight of an LSB unit from 2/16 to 2/(16 + Cp/C0) of an MSB unit, the code-dependent error treated in section 3.4 of "Linearity Analysis on a Series-Split Capacitor Array for High-Speed SAR ADCs". In cdac8 this gives 7 Cp/(16 C0 + Cp) LSB of DNL and about 14 Cp/(16 C0 + Cp) LSB of INL. Extracted wiring does not follow the capacitor corner, so the percentage of 14 C0 is taken at the low corner. The design target is 2 % and the limit 5 %.

The estimate has three parts.

| part | estimate |
|---|---|
| shielded exit route | node B's route from its strap in row 2 of the 9 x 9 grid to the cell edge, 2.5 P + 1.0 um long at 240 aF/um, where P = s + 1.0 + 4.6 um is the tile pitch for a capm side s |
| direct joins | the 20 node B joins of the cdac8 placement at 0.1 fF each |
| top-plate fringe | 1.1 fF for each of the 16 node B tiles |

The route length and the join count come from the placement of `culvert_grid.placement` and the router of `culvert_grid.blocks.routing`. The fringe figure is an input to the script, taken from a Magic extraction of a single 8 x 8 um tile, and is applied unchanged to every size.

| side (um) | pitch (um) | route (um) | route (fF) | joins (fF) | fringe (fF) | Cp (fF) | Cp (% of 14 C0) | status | DNL from Cp (LSB) | INL from Cp (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 9.6 | 25.0 | 6.0 | 2.0 | 17.6 | 25.6 | 6.248 | over limit | 0.363 | 0.726 |
| 6 | 11.6 | 30.0 | 7.2 | 2.0 | 17.6 | 26.8 | 2.933 | within limit | 0.175 | 0.350 |
| 8 | 13.6 | 35.0 | 8.4 | 2.0 | 17.6 | 28.0 | 1.732 | within target | 0.104 | 0.209 |
| 10 | 15.6 | 40.0 | 9.6 | 2.0 | 17.6 | 29.2 | 1.159 | within target | 0.070 | 0.141 |

Source: studies/unit_sizing.py, run with seed 1.

Cp grows only slowly with the unit, because the fringe and the joins do not depend on the side in this estimate, so a larger unit lowers the percentage almost in proportion to its area.

The built 8 x 8 um array was extracted afterwards. The `array_lsb_top_parasitic` row of `signoff run signoff/cdac8_sky130.toml` measured Cp = 29.9 fF, 1.75 % of the LSB array at ff_cold (see `cdac8_array.md`), 1.9 fF above this estimate, which leaves out the stubs on every unit and the ground bars between facing nodes.

## Area

Each side is a 9 x 9 array of tiles at pitch P with about 12 um of bottom-plate collectors on one side. The budget is 50,000 um2 per side.

| side (um) | array (um) | area per side (um2) | share of budget (%) |
|---|---|---|---|
| 4 | 86.4 x 98.4 | 8,502 | 17 |
| 6 | 104.4 x 116.4 | 12,152 | 24 |
| 8 | 122.4 x 134.4 | 16,451 | 33 |
| 10 | 140.4 x 152.4 | 21,397 | 43 |

Source: studies/unit_sizing.py, run with seed 1.

## Choice of unit

The unit is sized against the larger mismatch figure, that of sky130_fd_pr. The script picks the smallest side for which three times the first-order DNL sigma at code 127 or 128 is under 0.25 LSB, the node B parasitic estimate is within the 2 % target and the array is within the area budget.

| side (um) | 3 sigma DNL (LSB) | 40-sample set passes | Cp (% of 14 C0) | area per side (um2) | mismatch | parasitic | area |
|---|---|---|---|---|---|---|---|
| 4 | 0.469 | 0.514 | 6.248 | 8,502 | no | no | yes |
| 6 | 0.312 | 0.980 | 2.933 | 12,152 | no | no | yes |
| 8 | 0.234 | 1.000 | 1.732 | 16,451 | yes | yes | yes |
| 10 | 0.187 | 1.000 | 1.159 | 21,397 | yes | yes | yes |

Source: studies/unit_sizing.py, run with seed 1 and 2000 samples.

The unit is 8 x 8 um, 132.84 fF at the typical corner and 115.49 fF at the low corner. It is the smallest side that meets both the mismatch criterion and the parasitic target. A 6 x 6 um unit misses both, with 0.312 LSB of 3 sigma DNL and 2.933 % of parasitic. The 8 x 8 um estimate is 1.732 %, and the extracted array measured 1.85 % of 14 C0. A 10 x 10 um unit also meets every criterion and takes 30 % more area per side.
