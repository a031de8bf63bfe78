# CI: the summary of the last `make test`

Written by scripts/summary.tcl at the end of `make test` (run with 8 cores available; the 2-core figure is measured with `taskset -c 0,1 make test`).

- checks: 172; passed: 172; failed: 0
- total wall time of the make run: 0 s (0.0 min)
- slowest checks: drc ut_demo (152.2 s), damage abut-psd (100.9 s), damage drc-spacing (60.0 s), damage demo-swap (55.5 s), drc abut (51.6 s)
- seconds are each check's own wall time; checks run side by side under make -j, so they add up to more than the total

| check | count | result | seconds | figure |
|---|---|---|---|---|
| model.test | 46 | PASS | 0.4 | 46 tests |
| unmet.test | 10 | PASS | 0.3 | 10 tests |
| drc chk_ut_inv_1 | 0 | PASS | 25.9 | 0 violations |
| lvs-klayout chk_ut_inv_1 | - | PASS | 7.5 | match |
| lvs-netgen chk_ut_inv_1 | - | PASS | 0.5 | match |
| drc chk_ut_inv_2 | 0 | PASS | 25.7 | 0 violations |
| lvs-klayout chk_ut_inv_2 | - | PASS | 6.9 | match |
| lvs-netgen chk_ut_inv_2 | - | PASS | 0.4 | match |
| drc chk_ut_inv_3 | 0 | PASS | 25.8 | 0 violations |
| lvs-klayout chk_ut_inv_3 | - | PASS | 7.0 | match |
| lvs-netgen chk_ut_inv_3 | - | PASS | 0.5 | match |
| drc chk_ut_inv_4 | 0 | PASS | 25.2 | 0 violations |
| lvs-klayout chk_ut_inv_4 | - | PASS | 7.3 | match |
| lvs-netgen chk_ut_inv_4 | - | PASS | 0.5 | match |
| drc chk_ut_inv_6 | 0 | PASS | 24.6 | 0 violations |
| lvs-klayout chk_ut_inv_6 | - | PASS | 7.1 | match |
| lvs-netgen chk_ut_inv_6 | - | PASS | 0.5 | match |
| drc chk_ut_inv_8 | 0 | PASS | 24.0 | 0 violations |
| lvs-klayout chk_ut_inv_8 | - | PASS | 7.2 | match |
| lvs-netgen chk_ut_inv_8 | - | PASS | 0.5 | match |
| drc chk_ut_inv_12 | 0 | PASS | 23.3 | 0 violations |
| lvs-klayout chk_ut_inv_12 | - | PASS | 7.1 | match |
| lvs-netgen chk_ut_inv_12 | - | PASS | 0.4 | match |
| drc chk_ut_inv_16 | 0 | PASS | 23.9 | 0 violations |
| lvs-klayout chk_ut_inv_16 | - | PASS | 7.8 | match |
| lvs-netgen chk_ut_inv_16 | - | PASS | 0.5 | match |
| drc chk_ut_in | 0 | PASS | 23.6 | 0 violations |
| lvs-klayout chk_ut_in | - | PASS | 7.0 | match |
| lvs-netgen chk_ut_in | - | PASS | 0.4 | match |
| drc chk_ut_tap | 0 | PASS | 23.3 | 0 violations |
| lvs-klayout chk_ut_tap | - | PASS | 7.9 | match |
| lvs-netgen chk_ut_tap | - | PASS | 0.5 | match |
| drc chk_ut_capl | 0 | PASS | 22.8 | 0 violations |
| lvs-klayout chk_ut_capl | - | PASS | 7.8 | match |
| lvs-netgen chk_ut_capl | - | PASS | 0.5 | match |
| drc chk_ut_capr | 0 | PASS | 22.4 | 0 violations |
| lvs-klayout chk_ut_capr | - | PASS | 8.0 | match |
| lvs-netgen chk_ut_capr | - | PASS | 0.4 | match |
| drc chk_ut_fill | 0 | PASS | 22.6 | 0 violations |
| lvs-klayout chk_ut_fill | - | PASS | 8.2 | match |
| lvs-netgen chk_ut_fill | - | PASS | 0.4 | match |
| drc chk_ut_tie | 0 | PASS | 21.2 | 0 violations |
| lvs-klayout chk_ut_tie | - | PASS | 8.3 | match |
| lvs-netgen chk_ut_tie | - | PASS | 0.4 | match |
| drc abut | 0 | PASS | 51.6 | 0 violations |
| lvs-klayout abut | - | PASS | 14.4 | match |
| lvs-netgen abut | - | PASS | 1.6 | match |
| drc pairs | 0 | PASS | 50.5 | 0 violations |
| drc mixed | 0 | PASS | 37.1 | 0 violations |
| drc mixed | 0 | PASS | 37.0 | 0 violations |
| same lef | 766 | PASS | 0.0 | committed equals regenerated (766 lines) |
| same verilog | 255 | PASS | 0.0 | committed equals regenerated (255 lines) |
| same lib-ushertaper_typ_1p20V_25C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_slow_1p08V_125C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_fast_1p32V_m40C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_typ_1p50V_25C | 950 | PASS | 0.1 | committed equals regenerated (950 lines) |
| same lib-ushertaper_slow_1p35V_125C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_fast_1p65V_m40C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same mag-ut_inv_1 | 107 | PASS | 0.0 | committed equals regenerated (107 lines) |
| same mag-ut_inv_2 | 133 | PASS | 0.0 | committed equals regenerated (133 lines) |
| same mag-ut_inv_3 | 161 | PASS | 0.0 | committed equals regenerated (161 lines) |
| same mag-ut_inv_4 | 187 | PASS | 0.0 | committed equals regenerated (187 lines) |
| same mag-ut_inv_6 | 241 | PASS | 0.0 | committed equals regenerated (241 lines) |
| same mag-ut_inv_8 | 295 | PASS | 0.0 | committed equals regenerated (295 lines) |
| same mag-ut_inv_12 | 403 | PASS | 0.0 | committed equals regenerated (403 lines) |
| same mag-ut_inv_16 | 511 | PASS | 0.0 | committed equals regenerated (511 lines) |
| same mag-ut_in | 107 | PASS | 0.0 | committed equals regenerated (107 lines) |
| same mag-ut_tap | 70 | PASS | 0.0 | committed equals regenerated (70 lines) |
| same mag-ut_capl | 72 | PASS | 0.0 | committed equals regenerated (72 lines) |
| same mag-ut_capr | 72 | PASS | 0.0 | committed equals regenerated (72 lines) |
| same mag-ut_fill | 28 | PASS | 0.0 | committed equals regenerated (28 lines) |
| same mag-ut_tie | 127 | PASS | 0.0 | committed equals regenerated (127 lines) |
| lef-boundary | 14 | PASS | 2.8 | 14 macros: SIZE equals the drawn boundary, every LEF pin rectangle a drawn pin shape |
| same param-tt | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-ss | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-vbn_range | 6 | PASS | 0.0 | committed equals regenerated (6 lines) |
| function | 84 | PASS | 1.5 | 84 cell corners agree (logic slices with Verilog, others by their DC test) |
| arc tt | 9 | PASS | 3.8 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss | 9 | PASS | 3.9 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff | 9 | PASS | 3.6 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc tt150 | 9 | PASS | 3.9 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss135 | 9 | PASS | 3.7 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff165 | 9 | PASS | 3.7 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| sta | 6 | PASS | 0.1 | OpenSTA read 6 Liberty files without warnings (read ushertaper_typ_1p20V_25C: 14 cells;read ushertaper_slow_1p08V_125C: 14 cells;read ushertaper_fast_1p32V_m40C: 14 cells;read ushertaper_typ_1p50V_25C: 14 cells;read ushertaper_slow_1p35V_125C: 14 cells;read ushertaper_fast_1p65V_m40C: 14 cells;) |
| lib library | 6 | PASS | 0.1 | 6 files, 84 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| xor | 15 | PASS | 2.9 | 15 cells of ours against 84 kit cells (Activ, GatPoly, Metal1): no copies |
| bodybias | 0 | PASS | 44.2 | VBN -0.8..+0.2 V on 3 benches at tt and ss: threshold follows VBN, p-well and nBuLay junctions reverse-biased, NMOS sources forward only above 0 V (within 10 % of leakage) |
| bias-liberty | 2 | PASS | 0.1 | 2 macros at VBN +0.2 and -0.8 V: delay lower at forward bias, leakage lower at reverse bias, 6 files read by OpenSTA |
| fit.test | 50 | PASS | 8.2 | 50 tests |
| damage drc-spacing | 1 | PASS | 60.0 | M1.b spacing cut caught |
| damage abut-psd | 4 | PASS | 100.9 | ut_inv_4's pSD 0.05 um short of its edge caught as pSD in the abutted pairs |
| damage lvs-nbulay | - | PASS | 27.4 | nBuLay removed caught by both LVS paths |
| damage lvs-tapcont | 3 | PASS | 27.2 | the p-well's 3 VBN tie contacts (its only ones) removed caught by both LVS paths |
| damage lef-pin | - | PASS | 0.0 | LEF pin A moved off its shape caught |
| damage lef-size | 2 | PASS | 6.1 | ut_inv_2's LEF SIZE a pitch wider than its drawing caught |
| damage cdl-fingers | 4 | PASS | 24.3 | ut_inv_4 schematic with 3 NMOS fingers against 4 drawn caught by lvs-netgen and lvs-klayout |
| damage cdl-tie-swap | - | PASS | 24.3 | ut_tie pins HI and LO swapped caught by lvs-netgen and lvs-klayout |
| damage lib-halved | 1 | PASS | 7.9 | halved cell_rise of ut_inv_1 caught by the arc re-simulation |
| damage lib-syntax | - | PASS | 0.1 | broken Liberty group caught by OpenSTA |
| damage lib-voltage | 1 | PASS | 0.1 | the 1.32 V corner's file declaring 1.20 V caught |
| damage lib-short | 4 | PASS | 0.1 | ut_inv_4's cell_fall a row short caught |
| damage xor-copy | 13 | PASS | 10.0 | planted copy of sg13g2_inv_1 caught by the XOR |
| damage bodybias-tap | - | PASS | 5.3 | tie contacts removed: the body-bias test fails as it must |
| tiler.test | 71 | PASS | 9.2 | 71 tests |
| sizer.test | 9 | PASS | 0.4 | 9 tests |
| drc ut_buf_225f | 0 | PASS | 24.2 | 0 violations |
| lvs-klayout ut_buf_225f | - | PASS | 8.4 | match |
| lvs-netgen ut_buf_225f | - | PASS | 0.5 | match |
| function ut_buf_225f | 8 | PASS | 0.0 | buf at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_225f | 4 | PASS | 2.9 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_buf_3p | 0 | PASS | 25.2 | 0 violations |
| lvs-klayout ut_buf_3p | - | PASS | 8.6 | match |
| lvs-netgen ut_buf_3p | - | PASS | 0.5 | match |
| function ut_buf_3p | 8 | PASS | 0.0 | not at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_3p | 6 | PASS | 2.8 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sampler | 0 | PASS | 39.0 | 0 violations |
| lvs-klayout ut_sampler | - | PASS | 7.7 | match |
| lvs-netgen ut_sampler | - | PASS | 0.5 | match |
| function ut_sampler | 4 | PASS | 0.0 | not at 4 corners, DC levels and timing sense agree |
| latchup ut_sampler | 20 | PASS | 2.9 | every part of 20 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_3p_500p | 0 | PASS | 16.7 | 0 violations |
| lvs-klayout ut_sz_3p_500p | - | PASS | 6.7 | match |
| lvs-netgen ut_sz_3p_500p | - | PASS | 0.3 | match |
| function ut_sz_3p_500p | 4 | PASS | 0.0 | buf at 4 corners, DC levels and timing sense agree |
| latchup ut_sz_3p_500p | 4 | PASS | 2.4 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_1p_400p | 0 | PASS | 19.8 | 0 violations |
| lvs-klayout ut_sz_1p_400p | - | PASS | 7.8 | match |
| lvs-netgen ut_sz_1p_400p | - | PASS | 0.4 | match |
| function ut_sz_1p_400p | 4 | PASS | 0.0 | buf at 4 corners, DC levels and timing sense agree |
| latchup ut_sz_1p_400p | 4 | PASS | 2.4 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_user_1p | 0 | PASS | 35.4 | 0 violations |
| lvs-klayout ut_user_1p | - | PASS | 8.8 | match |
| lvs-netgen ut_user_1p | - | PASS | 0.4 | match |
| function ut_user_1p | 8 | PASS | 0.0 | not at 8 corners, DC levels and timing sense agree |
| latchup ut_user_1p | 6 | PASS | 2.6 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| sizing 3p 500p tt | 5 | PASS | 0.6 | 5/29 81.6 um^2, path 500 ps against 500 ps; kit 79.8 um^2 |
| sizing 225f 225.42p tt | 3 | PASS | 0.3 | 3/10 41.7 um^2, path 225 ps against 225 ps; kit 23.6 um^2 |
| same macro-ut_buf_225f.lef | 82 | PASS | 0.0 | committed equals regenerated (82 lines) |
| same macro-ut_buf_225f.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_slow_1p08V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_fast_1p32V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_typ_1p50V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_slow_1p35V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_fast_1p65V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C_vbnp0p20.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C_vbnm0p80.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p.lef | 82 | PASS | 0.0 | committed equals regenerated (82 lines) |
| same macro-ut_buf_3p.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_slow_1p08V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_fast_1p32V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_typ_1p50V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_slow_1p35V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_fast_1p65V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C_vbnp0p20.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C_vbnm0p80.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| damage macro-fingers | 2 | PASS | 22.8 | stage 2's strip ut_inv_7 given 6 fingers in the CDL against 7 drawn caught by netgen and KLayout |
| damage macro-tapcont | 0 | PASS | 25.8 | the p+ contacts of row 0's 2 VBN ties removed caught by both LVS paths |
| damage macro-cut | 2 | PASS | 24.4 | the Metal2 join from stage 1 to stage 2 cut caught by both LVS paths |
| damage macro-polarity | 3 | PASS | 5.7 | N = 3 tiled against the N = 2 model: polarity flip caught |
| damage macro-latchup | 1 | PASS | 36.0 | taps 1 -> 0 (30 um apart): caught by our LU.a/LU.b check and the kit's DRC |
| damage macro-lef-track | 0 | PASS | 0.1 | LEF pin A 0.10 um off its track caught |
| lef library+macros | 19 | PASS | 0.1 | 19 macros: grid, SYMMETRY, DIRECTION, antenna LAYER; block pins on tracks at opposite edges |
| lef-read library+macros | 7 | PASS | 3.2 | OpenROAD, KLayout and Magic read 7 files with no warning |
| lib macros | 24 | PASS | 0.1 | 24 files, 24 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| sta | 24 | PASS | 0.1 | OpenSTA read 24 Liberty files without warnings (read ut_buf_225f_typ_1p20V_25C: 1 cells;read ut_buf_225f_slow_1p08V_125C: 1 cells;read ut_buf_225f_fast_1p32V_m40C: 1 cells;read ut_buf_225f_typ_1p50V_25C: 1 cells;read ut_buf_225f_slow_1p35V_125C: 1 cells;read ut_buf_225f_fast_1p65V_m40C: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnm0p80: 1 cells;read ut_buf_3p_typ_1p20V_25C: 1 cells;read ut_buf_3p_slow_1p08V_125C: 1 cells;read ut_buf_3p_fast_1p32V_m40C: 1 cells;read ut_buf_3p_typ_1p50V_25C: 1 cells;read ut_buf_3p_slow_1p35V_125C: 1 cells;read ut_buf_3p_fast_1p65V_m40C: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnm0p80: 1 cells;read ut_user_1p_typ_1p20V_25C: 1 cells;read ut_user_1p_slow_1p08V_125C: 1 cells;read ut_user_1p_fast_1p32V_m40C: 1 cells;read ut_user_1p_typ_1p50V_25C: 1 cells;read ut_user_1p_slow_1p35V_125C: 1 cells;read ut_user_1p_fast_1p65V_m40C: 1 cells;read ut_user_1p_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_user_1p_typ_1p20V_25C_vbnm0p80: 1 cells;) |
| drc ut_demo | 0 | PASS | 152.2 | 0 violations |
| lvs-klayout ut_demo | - | PASS | 27.2 | match |
| sta-demo | 3 | PASS | 0.5 | tt and ss read and timed, 3 macro arcs on paths, no negative slack |
| pgrid-demo | 3 | PASS | 0.7 | VDD, VSS and VBN each one connected grid; VBN on 3 macros and the block pin |
| damage demo-swap | 225 | PASS | 55.5 | ut_buf_225f with A and Y swapped in its CDL caught by the block's LVS |
