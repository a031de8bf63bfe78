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
| ut_buf_225f | 225 fF | 2 | 7.071 | noninverting | 1 | 8.64 x 3.78 | 32.7 |
| ut_buf_3p | 3000 fF | 3 | 8.735 | inverting | 1 | 49.92 x 3.78 | 188.7 |

ut_buf_225f stages:

| stage | F^(i-1) | fingers | strips (one per row) | rounding |
|---|---|---|---|---|
| 1 | 1.00 | 1 | ut_inv_1 | +0.0 % |
| 2 | 7.07 | 7 | ut_inv_7 | -1.0 % |

ut_buf_3p stages:

| stage | F^(i-1) | fingers | strips (one per row) | rounding |
|---|---|---|---|---|
| 1 | 1.00 | 1 | ut_inv_1 | +0.0 % |
| 2 | 8.74 | 9 | ut_inv_9 | +3.0 % |
| 3 | 76.31 | 76 | ut_inv_76 | -0.4 % |

### Where the area goes

The LEF SIZE is the rows' frame (rows x 3.78 um by the row width); each column of slices spans every row.
Outside that frame, like the kit's wells, lie the halves of the edge rails and the isolation ring's
NWell-nBuLay (0.31 um on every side), which a neighbour may not use for its own devices (NBL.d).

| macro | transistor strips [um^2] | taps (between the caps) | end caps (ring side and tie) | fill | LEF area | ring outside the frame |
|---|---|---|---|---|---|---|
| ut_buf_225f | 21.8 | 0.0 | 10.9 | 0.0 | 32.7 | 8.1 |
| ut_buf_3p | 174.2 | 3.6 | 10.9 | 0.0 | 188.7 | 33.7 |

## Model checks

### Area (8) against the bounding box

| macro | model (8) [um^2] | rows W x H [um^2] | LEF area [um^2] | LEF / model |
|---|---|---|---|---|
| ut_buf_225f | 21.9 | 32.7 | 32.7 | 1.49 |
| ut_buf_3p | 173.7 | 188.7 | 188.7 | 1.09 |

The model's A_OH and A_ctv are fitted to single slices between taps; a macro adds its end caps, the
taps the latch-up rules need and the fill of its columns, which the model does not see.

### Delay (3) against extracted ngspice

| macro | corner | model (3) [ps] | ngspice rise / fall [ps] | ngspice mean [ps] | model vs ngspice |
|---|---|---|---|---|---|
| ut_buf_225f | tt | 375.5 | 247.2 / 265.0 | 256.1 | +46.6 % |
| ut_buf_225f | ss | 581.2 | 368.5 / 393.9 | 381.2 | +52.5 % |
| ut_buf_3p | tt | 670.8 | 478.4 / 448.3 | 463.3 | +44.8 % |
| ut_buf_3p | ss | 1036.0 | 718.3 / 680.2 | 699.2 | +48.2 % |

## Rival N

For each default load: macros tiled for the model's N and its neighbours N-2 .. N+2 (both
polarities), extracted and simulated at the design point. The delay spec is the delay that the chosen
N's macro achieves (tt, and again at ss). A rival that meets that spec must be at least as large as
the chosen macro; a rival that is smaller must miss it. "holds" is no when a rival meets the spec
with a smaller macro.

### C_L = 225 fF (N_opt = 2, tiled N = 2; spec tt 256.1 ps, ss 381.2 ps)

| N | polarity | delay tt [ps] | delay ss [ps] | area [um^2] | energy tt [pJ] | meets the spec tt / ss | area / chosen area | holds |
|---|---|---|---|---|---|---|---|---|
| 1 | inverting | 612.5 | 963.0 | 16.3 | 0.165 | no / no | 0.50 | yes |
| 2 (chosen) | noninverting | 256.1 | 381.2 | 32.7 | 0.200 | yes / yes | 1.00 | yes |
| 3 | inverting | 241.6 | 356.8 | 56.2 | 0.252 | yes / yes | 1.72 | yes |
| 4 | noninverting | 254.9 | 377.3 | 81.6 | 0.305 | yes / yes | 2.50 | yes |

### C_L = 3000 fF (N_opt = 3, tiled N = 3; spec tt 463.3 ps, ss 699.2 ps)

| N | polarity | delay tt [ps] | delay ss [ps] | area [um^2] | energy tt [pJ] | meets the spec tt / ss | area / chosen area | holds |
|---|---|---|---|---|---|---|---|---|
| 1 | inverting | 7478.4 | 12038.3 | 16.3 | 2.163 | no / no | 0.09 | yes |
| 2 | noninverting | 752.2 | 1160.1 | 68.9 | 2.293 | no / no | 0.37 | yes |
| 3 (chosen) | inverting | 463.3 | 699.2 | 188.7 | 2.576 | yes / yes | 1.00 | yes |
| 4 | noninverting | 408.2 | 614.0 | 373.8 | 2.946 | yes / yes | 1.98 | yes |
| 5 | inverting | 400.0 | 601.3 | 587.9 | 3.357 | yes / yes | 3.12 | yes |

At both loads and corners, no rival meets the chosen macro's delay with a smaller macro: the chosen N gives the smallest buffer for that delay among N-2 .. N+2.

## Against the kit

The same ngspice bench and input; kit cells from their SPICE netlists (schematic: no wiring
parasitics, which favours them), ours from the Magic R+C extraction. The kit inverter chain has our
stage list (each stage's fingers as kit inv_16/8/4/2/1 in parallel). Kit areas: the kit Liberty's cell areas
(placed rows, no wiring between the cells); ours: the LEF bounding box.

| C_L | corner | ushertaper delay [ps] | sg13g2_buf_16 [ps] | kit inverter chain [ps] | ushertaper energy [pJ] | buf_16 [pJ] | chain [pJ] |
|---|---|---|---|---|---|---|---|
| 225 fF | tt | 256.1 | 122.2 | 227.9 | 0.200 | 0.224 | 0.191 |
| 225 fF | ss | 381.2 | 170.7 | 335.7 | 0.161 | 0.180 | 0.154 |
| 3000 fF | tt | 463.3 | 552.3 | 375.7 | 2.576 | 2.225 | 2.463 |
| 3000 fF | ss | 699.2 | 864.3 | 562.9 | 2.076 | 1.800 | 1.984 |

| C_L | ushertaper area [um^2] | sg13g2_buf_16 [um^2] | kit inverter chain [um^2] |
|---|---|---|---|
| 225f | 32.7 | 45.4 | 29.0 |
| 3000f | 188.7 | 45.4 | 196.0 |

The kit's smallest solution at our tt delay (candidates: buf_16, the chain above, and each single kit
inverter and buffer inv_1..16, buf_1..8, same bench): the ratio ours/kit is the figure kit-ratio-* of reports/goals.md.

| C_L | our tt delay [ps] | our area [um^2] | kit's smallest that meets it | kit area [um^2] | ours / kit |
|---|---|---|---|---|---|
| 225f | 256.1 | 32.7 | sg13g2_inv_4 | 10.9 | 3.0 |
| 3000f | 463.3 | 188.7 | kit chain | 196.0 | 0.96 |

Our slices carry what the kit's cells do not: an isolated p-well with its own bias VBN (nBuLay,
the NWell ring, end caps with ties, taps within 20 um). That costs area; the kit's cells tie the NMOS bulk to VSS.
