# Tapered-buffer macros: model checks, rival N, the kit

Written by `make macros-report` (scripts/macros_report.tcl) from the macros that `make` tiles
(bin/ushertaper macro) and their Magic R+C extractions simulated in ngspice. Delays are the mean
of rise and fall (50 % to 50 %) at a 96.6 ps input transition and the design load; energy is
the supply energy per output transition (mean of rise and fall); areas are the LEF SIZE (the
block's bounding box, rails and nBuLay included). The model's parameters are params/sg13g2_{tt,ss}.par.
These are figures printed each run, not pass marks.

## The default macros

| macro | C_L | N (model) | F | polarity | rows | W x H [um] | LEF area [um^2] |
|---|---|---|---|---|---|---|---|
| ut_buf_225f | 225 fF | 2 | 6.727 | noninverting | 1 | 12.48 x 3.78 | 54.9 |
| ut_buf_3p | 3000 fF | 3 | 8.450 | inverting | 3 | 24.00 x 11.34 | 287.0 |

ut_buf_225f stages:

| stage | F^(i-1) | fingers | slices | rounding |
|---|---|---|---|---|
| 1 | 1.00 | 1 | ut_inv_1 | +0.0 % |
| 2 | 6.73 | 7 | ut_inv_6 + ut_inv_1 | +4.1 % |

ut_buf_3p stages:

| stage | F^(i-1) | fingers | slices | rounding |
|---|---|---|---|---|
| 1 | 1.00 | 1 | ut_inv_1 | +0.0 % |
| 2 | 8.45 | 8 | ut_inv_8 | -5.3 % |
| 3 | 71.40 | 71 | ut_inv_16 + ut_inv_16 + ut_inv_16 + ut_inv_16 + ut_inv_6 + ut_inv_1 | -0.6 % |

## Model checks

### Area (8) against the bounding box

| macro | model (8) [um^2] | rows W x H [um^2] | LEF area [um^2] | LEF / model |
|---|---|---|---|---|
| ut_buf_225f | 21.3 | 47.2 | 54.9 | 2.58 |
| ut_buf_3p | 163.8 | 272.2 | 287.0 | 1.75 |

The model's A_OH and A_ctv are fitted to single slices between taps; a macro adds end caps, the
taps every 20 um, the fill that squares its rows and the nBuLay overhang, which the model does not see.

### Delay (3) against extracted ngspice

| macro | corner | model (3) [ps] | ngspice rise / fall [ps] | ngspice mean [ps] | model vs ngspice |
|---|---|---|---|---|---|
| ut_buf_225f | tt | 395.3 | 264.9 / 287.2 | 276.0 | +43.2 % |
| ut_buf_225f | ss | 613.8 | 398.5 / 429.5 | 414.0 | +48.3 % |
| ut_buf_3p | tt | 716.0 | 501.9 / 477.6 | 489.7 | +46.2 % |
| ut_buf_3p | ss | 1110.0 | 762.9 / 732.4 | 747.6 | +48.5 % |

## Rival N

For each default load: macros tiled for the model's N and its neighbours N-2 .. N+2 (both
polarities), extracted and simulated at the design point. The delay spec is the delay that the chosen
N's macro achieves (tt, and again at ss). A rival that meets that spec must be at least as large as
the chosen macro; a rival that is smaller must miss it. "holds" is no when a rival meets the spec
with a smaller macro.

### C_L = 225 fF (N_opt = 2, tiled N = 2; spec tt 276.0 ps, ss 414.0 ps)

| N | polarity | delay tt [ps] | delay ss [ps] | area [um^2] | energy tt [pJ] | meets the spec tt / ss | area / chosen area | holds |
|---|---|---|---|---|---|---|---|---|
| 1 | inverting | 614.3 | 965.9 | 31.7 | 0.165 | no / no | 0.58 | yes |
| 2 (chosen) | noninverting | 276.0 | 414.0 | 54.9 | 0.205 | yes / yes | 1.00 | yes |
| 3 | inverting | 260.3 | 387.6 | 113.9 | 0.259 | yes / yes | 2.07 | yes |
| 4 | noninverting | 277.2 | 414.0 | 133.5 | 0.314 | no / yes | 2.43 | yes |

### C_L = 3000 fF (N_opt = 3, tiled N = 3; spec tt 489.7 ps, ss 747.6 ps)

| N | polarity | delay tt [ps] | delay ss [ps] | area [um^2] | energy tt [pJ] | meets the spec tt / ss | area / chosen area | holds |
|---|---|---|---|---|---|---|---|---|
| 1 | inverting | 7480.0 | 12041.1 | 31.7 | 2.163 | no / no | 0.11 | yes |
| 2 | noninverting | 813.9 | 1263.1 | 133.5 | 2.308 | no / no | 0.47 | yes |
| 3 (chosen) | inverting | 489.7 | 747.6 | 287.0 | 2.603 | yes / yes | 1.00 | yes |
| 4 | noninverting | 439.0 | 667.6 | 493.7 | 3.002 | yes / yes | 1.72 | yes |
| 5 | inverting | 424.0 | 642.7 | 687.5 | 3.430 | yes / yes | 2.40 | yes |

At both loads and corners, no rival meets the chosen macro's delay with a smaller macro: the chosen N gives the smallest buffer for that delay among N-2 .. N+2.

## Against the kit

The same ngspice bench and input; kit cells from their SPICE netlists (schematic: no wiring
parasitics, which favours them), ours from the Magic R+C extraction. The kit inverter chain has our
stage list (each stage's fingers as kit inv_16/8/4/2/1 in parallel). Kit areas: the kit Liberty's cell areas
(placed rows, no wiring between the cells); ours: the LEF bounding box.

| C_L | corner | ushertaper delay [ps] | sg13g2_buf_16 [ps] | kit inverter chain [ps] | ushertaper energy [pJ] | buf_16 [pJ] | chain [pJ] |
|---|---|---|---|---|---|---|---|
| 225 fF | tt | 276.0 | 122.2 | 227.9 | 0.205 | 0.224 | 0.191 |
| 225 fF | ss | 414.0 | 170.7 | 335.7 | 0.165 | 0.180 | 0.154 |
| 3000 fF | tt | 489.7 | 552.3 | 373.6 | 2.603 | 2.225 | 2.444 |
| 3000 fF | ss | 747.6 | 864.3 | 559.9 | 2.099 | 1.800 | 1.969 |

| C_L | ushertaper area [um^2] | sg13g2_buf_16 [um^2] | kit inverter chain [um^2] |
|---|---|---|---|
| 225f | 54.9 | 45.4 | 29.0 |
| 3000f | 287.0 | 45.4 | 185.1 |

The kit's smallest solution at our tt delay (candidates: buf_16, the chain above, and each single kit
inverter and buffer inv_1..16, buf_1..8, same bench): the ratio ours/kit is the figure kit-ratio-* of reports/goals.md.

| C_L | our tt delay [ps] | our area [um^2] | kit's smallest that meets it | kit area [um^2] | ours / kit |
|---|---|---|---|---|---|
| 225f | 276.0 | 54.9 | sg13g2_inv_4 | 10.9 | 5.04 |
| 3000f | 489.7 | 287.0 | kit chain | 185.1 | 1.55 |

Our slices carry what the kit's cells do not: an isolated p-well with its own bias VBN (nBuLay,
the NWell ring, taps every 20 um, end caps). That costs area; the kit's cells tie the NMOS bulk to VSS.
