# CI: the summary of the last `make test`

Written by scripts/summary.tcl at the end of `make test` (run with 2 cores available; the 2-core figure is measured with `taskset -c 0,1 make test`).

- checks: 137; passed: 137; failed: 0
- total wall time of the make run: 1254 s (20.9 min)
- slowest checks: drc ut_demo (171.0 s), drc abut (111.4 s), bodybias (55.3 s), damage demo-swap (49.9 s), damage drc-spacing (47.3 s)
- seconds are each check's own wall time; checks run side by side under make -j, so they add up to more than the total

| check | count | result | seconds | figure |
|---|---|---|---|---|
| model.test | 46 | PASS | 0.3 | 46 tests |
| unmet.test | 10 | PASS | 0.2 | 10 tests |
| drc chk_ut_inv_1 | 0 | PASS | 26.2 | 0 violations |
| lvs-klayout chk_ut_inv_1 | - | PASS | 9.8 | match |
| lvs-netgen chk_ut_inv_1 | - | PASS | 0.4 | match |
| drc chk_ut_inv_2 | 0 | PASS | 27.0 | 0 violations |
| lvs-klayout chk_ut_inv_2 | - | PASS | 9.4 | match |
| lvs-netgen chk_ut_inv_2 | - | PASS | 0.5 | match |
| drc chk_ut_inv_3 | 0 | PASS | 28.1 | 0 violations |
| lvs-klayout chk_ut_inv_3 | - | PASS | 9.0 | match |
| lvs-netgen chk_ut_inv_3 | - | PASS | 0.5 | match |
| drc chk_ut_inv_4 | 0 | PASS | 30.3 | 0 violations |
| lvs-klayout chk_ut_inv_4 | - | PASS | 9.2 | match |
| lvs-netgen chk_ut_inv_4 | - | PASS | 0.6 | match |
| drc chk_ut_inv_6 | 0 | PASS | 29.8 | 0 violations |
| lvs-klayout chk_ut_inv_6 | - | PASS | 9.3 | match |
| lvs-netgen chk_ut_inv_6 | - | PASS | 0.6 | match |
| drc chk_ut_inv_8 | 0 | PASS | 29.7 | 0 violations |
| lvs-klayout chk_ut_inv_8 | - | PASS | 9.7 | match |
| lvs-netgen chk_ut_inv_8 | - | PASS | 0.6 | match |
| drc chk_ut_inv_12 | 0 | PASS | 28.6 | 0 violations |
| lvs-klayout chk_ut_inv_12 | - | PASS | 9.6 | match |
| lvs-netgen chk_ut_inv_12 | - | PASS | 0.5 | match |
| drc chk_ut_inv_16 | 0 | PASS | 28.8 | 0 violations |
| lvs-klayout chk_ut_inv_16 | - | PASS | 10.2 | match |
| lvs-netgen chk_ut_inv_16 | - | PASS | 0.6 | match |
| drc chk_ut_in | 0 | PASS | 28.1 | 0 violations |
| lvs-klayout chk_ut_in | - | PASS | 10.1 | match |
| lvs-netgen chk_ut_in | - | PASS | 0.5 | match |
| drc chk_ut_tap | 0 | PASS | 27.6 | 0 violations |
| lvs-klayout chk_ut_tap | - | PASS | 10.2 | match |
| lvs-netgen chk_ut_tap | - | PASS | 0.5 | match |
| drc chk_ut_capl | 0 | PASS | 28.5 | 0 violations |
| lvs-klayout chk_ut_capl | - | PASS | 9.9 | match |
| lvs-netgen chk_ut_capl | - | PASS | 0.5 | match |
| drc chk_ut_capr | 0 | PASS | 29.2 | 0 violations |
| lvs-klayout chk_ut_capr | - | PASS | 10.0 | match |
| lvs-netgen chk_ut_capr | - | PASS | 0.5 | match |
| drc chk_ut_fill | 0 | PASS | 28.4 | 0 violations |
| lvs-klayout chk_ut_fill | - | PASS | 9.7 | match |
| lvs-netgen chk_ut_fill | - | PASS | 0.5 | match |
| drc chk_ut_tie | 0 | PASS | 25.1 | 0 violations |
| lvs-klayout chk_ut_tie | - | PASS | 11.1 | match |
| lvs-netgen chk_ut_tie | - | PASS | 0.5 | match |
| drc abut | 0 | PASS | 111.4 | 0 violations |
| lvs-klayout abut | - | PASS | 14.2 | match |
| lvs-netgen abut | - | PASS | 1.9 | match |
| same lef | 757 | PASS | 0.0 | committed equals regenerated (757 lines) |
| same verilog | 255 | PASS | 0.0 | committed equals regenerated (255 lines) |
| same lib-ushertaper_tt_1p20V_25C | 833 | PASS | 0.0 | committed equals regenerated (833 lines) |
| same lib-ushertaper_ss_1p08V_125C | 833 | PASS | 0.0 | committed equals regenerated (833 lines) |
| same mag-ut_inv_1 | 107 | PASS | 0.0 | committed equals regenerated (107 lines) |
| same mag-ut_inv_2 | 133 | PASS | 0.0 | committed equals regenerated (133 lines) |
| same mag-ut_inv_3 | 161 | PASS | 0.0 | committed equals regenerated (161 lines) |
| same mag-ut_inv_4 | 187 | PASS | 0.0 | committed equals regenerated (187 lines) |
| same mag-ut_inv_6 | 241 | PASS | 0.0 | committed equals regenerated (241 lines) |
| same mag-ut_inv_8 | 295 | PASS | 0.0 | committed equals regenerated (295 lines) |
| same mag-ut_inv_12 | 403 | PASS | 0.0 | committed equals regenerated (403 lines) |
| same mag-ut_inv_16 | 511 | PASS | 0.0 | committed equals regenerated (511 lines) |
| same mag-ut_in | 107 | PASS | 0.0 | committed equals regenerated (107 lines) |
| same mag-ut_tap | 68 | PASS | 0.0 | committed equals regenerated (68 lines) |
| same mag-ut_capl | 70 | PASS | 0.0 | committed equals regenerated (70 lines) |
| same mag-ut_capr | 70 | PASS | 0.0 | committed equals regenerated (70 lines) |
| same mag-ut_fill | 28 | PASS | 0.0 | committed equals regenerated (28 lines) |
| same mag-ut_tie | 127 | PASS | 0.0 | committed equals regenerated (127 lines) |
| same param-tt | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-ss | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-vbn_range | 6 | PASS | 0.0 | committed equals regenerated (6 lines) |
| function | 28 | PASS | 0.3 | 28 cell corners agree (logic slices with Verilog, others by their DC test) |
| arc tt | 9 | PASS | 3.1 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss | 9 | PASS | 3.5 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| sta | 2 | PASS | 0.1 | OpenSTA read 2 Liberty files without warnings (read ushertaper_tt_1p20V_25C: 14 cells;read ushertaper_ss_1p08V_125C: 14 cells;) |
| xor | 15 | PASS | 2.9 | 15 cells of ours against 84 kit cells (Activ, GatPoly, Metal1): no copies |
| bodybias | 0 | PASS | 55.3 | VBN -0.8..+0.2 V on 3 benches at tt and ss: threshold follows VBN, p-well and nBuLay junctions reverse-biased, NMOS sources forward only above 0 V (within 10 % of leakage) |
| bias-liberty | 2 | PASS | 0.1 | 2 macros at VBN +0.2 and -0.8 V: delay lower at forward bias, leakage lower at reverse bias, 6 files read by OpenSTA |
| fit.test | 50 | PASS | 7.0 | 50 tests |
| damage drc-spacing | 1 | PASS | 47.3 | M1.b spacing cut caught |
| damage lvs-nbulay | - | PASS | 22.7 | nBuLay removed caught by both LVS paths |
| damage lvs-tapcont | 3 | PASS | 24.3 | the p-well's 3 VBN tie contacts (its only ones) removed caught by both LVS paths |
| damage lef-pin | - | PASS | 0.0 | LEF pin A moved off its shape caught |
| damage cdl-fingers | 4 | PASS | 21.8 | ut_inv_4 schematic with 3 NMOS fingers against 4 drawn caught by lvs-netgen and lvs-klayout |
| damage cdl-tie-swap | - | PASS | 21.7 | ut_tie pins HI and LO swapped caught by lvs-netgen and lvs-klayout |
| damage lib-halved | 1 | PASS | 8.0 | halved cell_rise of ut_inv_1 caught by the arc re-simulation |
| damage lib-syntax | - | PASS | 0.1 | broken Liberty group caught by OpenSTA |
| damage xor-copy | 13 | PASS | 8.0 | planted copy of sg13g2_inv_1 caught by the XOR |
| damage bodybias-tap | - | PASS | 5.2 | tie contacts removed: the body-bias test fails as it must |
| tiler.test | 71 | PASS | 7.9 | 71 tests |
| sizer.test | 9 | PASS | 0.3 | 9 tests |
| drc ut_buf_225f | 0 | PASS | 24.7 | 0 violations |
| lvs-klayout ut_buf_225f | - | PASS | 8.5 | match |
| lvs-netgen ut_buf_225f | - | PASS | 0.5 | match |
| function ut_buf_225f | 2 | PASS | 0.0 | buf at 2 corners, DC levels and timing sense agree |
| latchup ut_buf_225f | 4 | PASS | 3.0 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_buf_3p | 0 | PASS | 27.8 | 0 violations |
| lvs-klayout ut_buf_3p | - | PASS | 8.7 | match |
| lvs-netgen ut_buf_3p | - | PASS | 0.6 | match |
| function ut_buf_3p | 2 | PASS | 0.0 | not at 2 corners, DC levels and timing sense agree |
| latchup ut_buf_3p | 6 | PASS | 3.3 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sampler | 0 | PASS | 29.2 | 0 violations |
| lvs-klayout ut_sampler | - | PASS | 9.7 | match |
| lvs-netgen ut_sampler | - | PASS | 0.5 | match |
| function ut_sampler | 2 | PASS | 0.0 | not at 2 corners, DC levels and timing sense agree |
| latchup ut_sampler | 20 | PASS | 2.9 | every part of 20 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_3p_500p | 0 | PASS | 26.1 | 0 violations |
| lvs-klayout ut_sz_3p_500p | - | PASS | 17.3 | match |
| lvs-netgen ut_sz_3p_500p | - | PASS | 0.5 | match |
| function ut_sz_3p_500p | 2 | PASS | 0.0 | buf at 2 corners, DC levels and timing sense agree |
| latchup ut_sz_3p_500p | 4 | PASS | 3.3 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_1p_400p | 0 | PASS | 25.6 | 0 violations |
| lvs-klayout ut_sz_1p_400p | - | PASS | 10.3 | match |
| lvs-netgen ut_sz_1p_400p | - | PASS | 0.5 | match |
| function ut_sz_1p_400p | 2 | PASS | 0.0 | buf at 2 corners, DC levels and timing sense agree |
| latchup ut_sz_1p_400p | 4 | PASS | 3.1 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| sizing 3p 500p tt | 5 | PASS | 15.0 | 5/29 81.6 um^2, path 500 ps against 500 ps; kit 79.8 um^2 |
| sizing 225f 225.01p tt | 3 | PASS | 39.3 | 3/10 41.7 um^2, path 225 ps against 225 ps; kit 23.6 um^2 |
| same macro-ut_buf_225f.lef | 83 | PASS | 0.0 | committed equals regenerated (83 lines) |
| same macro-ut_buf_225f.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_ss_1p08V_125C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C_vbnp0p20.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C_vbnm0p80.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p.lef | 84 | PASS | 0.0 | committed equals regenerated (84 lines) |
| same macro-ut_buf_3p.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_ss_1p08V_125C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C_vbnp0p20.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C_vbnm0p80.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| damage macro-fingers | 2 | PASS | 22.0 | stage 2's strip ut_inv_7 given 6 fingers in the CDL against 7 drawn caught by netgen and KLayout |
| damage macro-tapcont | 0 | PASS | 24.1 | the p+ contacts of row 0's 2 VBN ties removed caught by both LVS paths |
| damage macro-cut | 2 | PASS | 24.4 | the Metal2 join from stage 1 to stage 2 cut caught by both LVS paths |
| damage macro-polarity | 3 | PASS | 5.5 | N = 3 tiled against the N = 2 model: polarity flip caught |
| damage macro-latchup | 1 | PASS | 36.3 | taps 1 -> 0 (30 um apart): caught by our LU.a/LU.b check and the kit's DRC |
| drc ut_demo | 0 | PASS | 171.0 | 0 violations |
| lvs-klayout ut_demo | - | PASS | 36.1 | match |
| sta-demo | 3 | PASS | 0.4 | tt and ss read and timed, 3 macro arcs on paths, no negative slack |
| pgrid-demo | 3 | PASS | 0.6 | VDD, VSS and VBN each one connected grid; VBN on 3 macros and the block pin |
| damage demo-swap | 225 | PASS | 49.9 | ut_buf_225f with A and Y swapped in its CDL caught by the block's LVS |
