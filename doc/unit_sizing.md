# SKY130 unit capacitor sizing

The unit capacitor C0 of cdac8 on SKY130 is a square sky130_fd_pr__cap_mim_m3_1. This study compares four sides (4, 6, 8 and 10 um of capm) against three limits. They are the mismatch that sets DNL and INL, the node B parasitic, and the array area. The chosen unit is 8 x 8 um.

Every figure in this section was printed by one run of the study script, except the extracted parasitic of the built array, which names its own run.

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

# SG13G2 unit capacitor sizing

The unit capacitor C0 of cdac8 on SG13G2 is a square cap_cmim, a MIM capacitor with its bottom plate on Metal5 and its top plate reached from TopMetal1. The study compares the same four sides as on SKY130 against the same three limits, taken from the SG13G2 specification. The kit now uses the 10 x 10 um unit on the strength of this study. Mismatch allows every side and every side that the kit draws fits the area goal, but the node B parasitic stays above the 2 % design target at every side. The 10 x 10 um unit comes closest, and even so the node B parasitic of its extracted array alone is 3.448 % of 14 C0 at the low corner. The `array_lsb_top_parasitic` row of the SG13G2 sign-off, which holds the array to the 2 % target, therefore stays open.

Every figure in this section was printed by one run of the study script, from the top of the repository.

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python studies/unit_sizing.py --kit sg13g2 --seed 1 --samples 2000
```

The run reads the capacitor models under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, Magic's extraction rules under `$PDK_ROOT/ihp-sg13g2/libs.tech/magic`, the limits of the SG13G2 specification and the tile and array plan of the `sg13g2` kit. It runs ngspice once, Magic once for each side that it extracts and twice more for the kit's unit, and took 19.1 s on one core. The script stops with an error if a model section or a line of the cap_cmim models is missing or not in the expected form, if the 4 x 4 um unit does not come out at 24.64, 22.24 and 27.04 fF, if ngspice disagrees with the model files by more than 0.1 %, if Magic's rules no longer give the route figure below within 1 %, if an array does not build, if Magic's extraction of an array shorts two ports, loses a unit or cannot be read, if an array without its taps gives the substrate no net of its own or changes node B's parasitic by more than 1 %, or if node B falls apart while its straps are drawn.

## Unit tile

The kit draws units of 10 x 10 um, and no side below 5 um, because below that the node A tie of an attenuation unit meets the fence on its gap. A 4 x 4 um unit is therefore below the kit's minimum. The study still gives its capacitance and mismatch, which depend only on the models, but it neither estimates nor builds its array. The tile pitch for a side s is P = s + 2 x 1.2 + 11.48 um, the side with the kit's Metal5 plate margin on both edges and the gap between bottom plates.

## Unit capacitance

The capacitor `cmim_core` of `capacitors_mod.lib` has CJ = cap_carea per um2 of drawn area and CJSW = 40 aF per um of drawn perimeter, so C0 = cap_carea w l + 2 CJSW (w + l). The sections cap_typ, cap_bcs and cap_wcs of `cornerCAP.lib` set cap_carea to 1.500, 1.350 and 1.650 fF/um2, and the perimeter term is the same at every corner. The sections also set cap_cpara (1.00, 0.90 and 1.10), which scales only the kit's `cparasitic` element. The study leaves the wiring capacitance unscaled, as on SKY130.

| side (um) | typical, cap_typ (fF) | low, cap_bcs (fF) | high, cap_wcs (fF) |
|---|---|---|---|
| 4 | 24.64 | 22.24 | 27.04 |
| 6 | 54.96 | 49.56 | 60.36 |
| 8 | 97.28 | 87.68 | 106.88 |
| 10 | 151.60 | 136.60 | 166.60 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1.

One value was also simulated. An AC analysis at 1 MHz of one cap_cmim with w = 8u and l = 8u, with section cap_typ of `cornerCAP.lib` and one ngspice thread, gave 97.280 fF, equal to the model figure to the printed precision.

## Mismatch

The kit gives one mismatch figure. The cap_cmim of `capacitors_mod_mismatch.lib` draws cap_carea_mm = agauss(1, 0.01, 1) for each instance and scales the whole capacitance by 1 + (cap_carea_mm - 1)/sqrt(w l), with w l the drawn area in um2. This is 1 %/sqrt(area in um2), so the unit sigma is 1 % um divided by the drawn side. `capacitors_stat.lib` draws cap_carea once for the whole circuit with a one-sigma spread of 3.3 %, a third of the 10 % by which cap_bcs and cap_wcs depart from cap_typ. That spread moves every unit alike, so it changes no ratio, and the corners already cover its effect on the node B percentage.

The first-order sigma and the Monte Carlo are those of the SKY130 section, with the same node B parasitic of 0.28 C0 on each side and the same seed.

| model | side (um) | unit sigma (%) | DNL 127, first order (LSB) | DNL 128, first order (LSB) | INL 128, first order (LSB) | DNL 127, Monte Carlo (LSB) | DNL 128, Monte Carlo (LSB) | INL 128, Monte Carlo (LSB) |
|---|---|---|---|---|---|---|---|---|
| cap_cmim | 4 | 0.250 | 0.055 | 0.055 | 0.039 | 0.055 | 0.056 | 0.039 |
| cap_cmim | 6 | 0.167 | 0.037 | 0.037 | 0.026 | 0.037 | 0.038 | 0.026 |
| cap_cmim | 8 | 0.125 | 0.028 | 0.028 | 0.019 | 0.028 | 0.028 | 0.020 |
| cap_cmim | 10 | 0.100 | 0.022 | 0.022 | 0.016 | 0.022 | 0.023 | 0.016 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1 and 2000 samples.

A sample passes when its largest |DNL| and largest |INL| are both at most 0.5 LSB, the limits of the dnl and inl rows of the SG13G2 specification, which also use 40 samples.

| model | side (um) | largest \|DNL\|, median | largest \|DNL\|, 99 % | largest \|DNL\|, worst | largest \|INL\|, median | largest \|INL\|, 99 % | largest \|INL\|, worst | failing samples | 40-sample set passes | 95 % lower bound |
|---|---|---|---|---|---|---|---|---|---|---|
| cap_cmim | 4 | 0.172 | 0.273 | 0.336 | 0.234 | 0.281 | 0.338 | 0 | 1.000 | 0.942 |
| cap_cmim | 6 | 0.156 | 0.219 | 0.266 | 0.234 | 0.258 | 0.283 | 0 | 1.000 | 0.942 |
| cap_cmim | 8 | 0.148 | 0.195 | 0.227 | 0.227 | 0.250 | 0.264 | 0 | 1.000 | 0.942 |
| cap_cmim | 10 | 0.141 | 0.180 | 0.211 | 0.227 | 0.242 | 0.250 | 0 | 1.000 | 0.942 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1 and 2000 samples. DNL and INL are in LSB.

No side fails a sample, so mismatch does not limit the side on SG13G2. These samples take node B's parasitic at the 2 % target, and the extracted arrays below carry more, so they understate the INL of a built array.

## Node B parasitic

The estimate has the three parts of the SKY130 section, with C0 at cap_bcs. The channel between bottom plates is wider than on SKY130, because it holds a shielded TopMetal1 route of 1.64 um lines and spaces, and the kit's gap is 11.48 um.

| part | estimate |
|---|---|
| shielded exit route | node B's route, 2.5 P + 1 um long at 234 aF/um |
| direct joins | the 20 node B joins at 0.99 fF each |
| top-plate fringe | 0.30 fF for each of the 16 node B tiles |

The route figure is the plan's for a minimum TopMetal1 route over a Metal5 plane with shield lines at minimum space. The typical rules of Magic's SG13G2 extraction give 233.6 aF/um for the kit's route, 42.708 aF/um2 down to Metal5 under the 1.64 um line and 162.172/(1.64 + 0.343) aF/um to each shield line. The script computes the other two parts from the same rules. A join is a 2 um TopMetal1 strap across the 11.48 um gap with only the substrate under it, at 5.649 aF/um2 and 37.383 aF/um along each long edge. The fringe is the four 2 um stub ends of a tile at 37.383 aF/um.

| side (um) | pitch (um) | route (um) | route (fF) | joins (fF) | fringe (fF) | Cp (fF) | Cp (% of 14 C0) | status | DNL from Cp (LSB) | INL from Cp (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 4 | - | - | - | - | - | - | - | below the kit's 5 um minimum | - | - |
| 6 | 19.9 | 50.7 | 11.9 | 19.8 | 4.8 | 36.4 | 5.247 | over limit | 0.307 | 0.615 |
| 8 | 21.9 | 55.7 | 13.0 | 19.8 | 4.8 | 37.6 | 3.061 | within limit | 0.183 | 0.365 |
| 10 | 23.9 | 60.7 | 14.2 | 19.8 | 4.8 | 38.7 | 2.026 | within limit | 0.122 | 0.244 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1.

The joins cost more than the route, and neither they nor the fringe depend on the side. On SG13G2 the channel therefore sets most of Cp, while the smaller C0 per um2 raises its percentage.

The same run builds the array with `culvert_grid.blocks.cdac8` at every side that the kit draws, the kit's 10 x 10 um unit among them. It extracts each array flat with Magic's typical SG13G2 rules and counts node B's capacitance to every net but its LSB bottom plates and node A, as the array parasitic bench of SKY130 does.

| side (um) | Cp, extracted (fF) | Cp, estimated (fF) | ratio | Cp (% of 14 C0 at cap_bcs) | status | DNL from Cp (LSB) | INL from Cp (LSB) |
|---|---|---|---|---|---|---|---|
| 4 | below the kit's 5 um minimum, not built | - | - | - | - | - | - |
| 6 | 54.5 | 36.4 | 1.50 | 7.857 | over limit | 0.450 | 0.901 |
| 8 | 60.1 | 37.6 | 1.60 | 4.893 | within limit | 0.287 | 0.575 |
| 10 | 65.9 | 38.7 | 1.70 | 3.448 | within limit | 0.205 | 0.410 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1.

The extraction is 1.5 to 1.7 times the estimate. It grows by about 6 fF for each 2 um of side, some five times as fast as the estimate, so a larger unit lowers the percentage less than the estimate suggests. The estimate counts only the substrate under the joins and the stub ends, and it leaves out the fringe from the route's edges down to its plane. At 8 x 8 um the INL from Cp alone is past the 0.5 LSB limit of the inl row. At 10 x 10 um it is 0.410 LSB, within that limit, but it leaves less of the inl row for wiring and mismatch than the 0.244 LSB of the estimate at the same side.

The signed-off array is measured by the `array_parasitic` bench of the SG13G2 sign-off, and this study quotes none of its figures.

### Parts of the extracted parasitic

The same run extracts the array of the kit's 10 x 10 um unit twice more, to show where node B's parasitic lies. Both copies leave out the substrate taps, so that Magic gives the substrate a net of its own, and the second also leaves out the straps between node B's tiles while it keeps the routes and node A's straps. Node B then falls into its route and its 16 tiles, and the script stops if it does not. The straps' part is what the whole array has beyond the route and the tiles. Without its taps the array gives node B the same 65.9 fF as with them, and the script stops if the two differ by more than 1 %. The figures are those of side P, the worse side.

| part | to the substrate (fF) | to ground shapes (fF) | Cp (fF) | Cp (% of 14 C0) | estimate (fF) |
|---|---|---|---|---|---|
| shielded exit route | 0.2 | 18.3 | 18.5 | 0.965 | 14.2 |
| joins | 15.4 | 5.0 | 20.4 | 1.065 | 19.8 |
| tile top plates | 22.0 | 5.1 | 27.1 | 1.418 | 4.8 |
| total | 37.6 | 28.3 | 65.9 | 3.448 | 38.7 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1.

The estimate comes within 4 % of the joins and within a quarter of the route, but it gives the tile top plates less than a fifth of their part. It counts only the stub ends in the gap, while Magic's rules give every TopMetal1 edge its fringe to the substrate, even where the tile's own bottom plate lies beyond the edge. The 20 joins cost 1.0 fF each, and the 16 tile plates 1.7 fF each.

The route and the tile plates alone give 45.6 fF, 2.384 % of 14 C0, so no change to the joins brings this array within the 2 % target. The target needs smaller top-plate outlines or a shorter route besides fewer joins. A ground plane under the joins would not help, because Magic's rules give TopMetal1 more capacitance per area to every metal below it than to the substrate, from 12.475 aF/um2 to Metal3 up to 42.708 aF/um2 to Metal5, against 5.649 aF/um2.

## Area

Each side is a 9 x 9 array of tiles at pitch P, with the 9.55 um of collector lanes of the kit on one side. The goal is 50,000 um2 per side.

| side (um) | array (um) | area per side (um2) | share of goal (%) |
|---|---|---|---|
| 4 | below the kit's 5 um minimum | - | - |
| 6 | 178.9 x 188.5 | 33,721 | 67 |
| 8 | 196.9 x 206.5 | 40,658 | 81 |
| 10 | 214.9 x 224.5 | 48,243 | 96 |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1.

This is the array alone, while the goal applies to the whole block. At 10 x 10 um the array leaves 4 % of the goal for the switch rows and the rest of the block.

## Choice of unit

The script applies the SKY130 rule to the kit's single mismatch figure, among the sides that the kit draws.

| side (um) | 3 sigma DNL (LSB) | 40-sample set passes | Cp (% of 14 C0) | area per side (um2) | mismatch | parasitic | area |
|---|---|---|---|---|---|---|---|
| 4 | 0.166 | 1.000 | below the kit's 5 um minimum | - | yes | - | - |
| 6 | 0.111 | 1.000 | 5.247 | 33,721 | yes | no | yes |
| 8 | 0.083 | 1.000 | 3.061 | 40,658 | yes | no | yes |
| 10 | 0.067 | 1.000 | 2.026 | 48,243 | yes | no | yes |

Source: studies/unit_sizing.py --kit sg13g2, run with seed 1 and 2000 samples.

No side meets every criterion. The script then names the side of least estimated Cp among those that meet the mismatch and area criteria, which is 10 x 10 um at 2.026 %, and the kit uses that side. Its extracted array gives 3.448 % of 14 C0, past the 2 % target and within the 5 % limit of the lsb_top_parasitic row, with 0.410 LSB of INL from Cp. Reaching the 2 % target at any side needs less node B wiring than this channel gives, because the joins across the 11.48 um gap do not shrink with the unit and the extracted Cp grows with it.
