# CI: the summary of the last `make test`

Written by scripts/summary.tcl at the end of `make test` (run with 2 cores available; the 2-core figure is measured with `taskset -c 0,1 make test`).

- checks: 197; passed: 197; failed: 0
- total wall time of the make run: 2254 s (37.6 min)
- slowest checks: drc ut_demo (134.1 s), sizer held-out ho_2p2 (104.6 s), bodybias (79.7 s), drc ut_user (63.2 s), damage demo-swap (46.4 s)
- seconds are each check's own wall time; checks run side by side under make -j, so they add up to more than the total

| check | count | result | seconds | figure |
|---|---|---|---|---|
| model.test | 46 | PASS | 0.7 | 46 tests |
| unmet.test | 10 | PASS | 0.6 | 10 tests |
| drc chk_ut_inv_1 | 0 | PASS | 20.1 | 0 violations |
| lvs-klayout chk_ut_inv_1 | - | PASS | 7.6 | match |
| lvs-netgen chk_ut_inv_1 | - | PASS | 0.4 | match |
| drc chk_ut_inv_2 | 0 | PASS | 19.6 | 0 violations |
| lvs-klayout chk_ut_inv_2 | - | PASS | 7.5 | match |
| lvs-netgen chk_ut_inv_2 | - | PASS | 0.4 | match |
| drc chk_ut_inv_3 | 0 | PASS | 21.1 | 0 violations |
| lvs-klayout chk_ut_inv_3 | - | PASS | 7.1 | match |
| lvs-netgen chk_ut_inv_3 | - | PASS | 0.4 | match |
| drc chk_ut_inv_4 | 0 | PASS | 20.6 | 0 violations |
| lvs-klayout chk_ut_inv_4 | - | PASS | 7.1 | match |
| lvs-netgen chk_ut_inv_4 | - | PASS | 0.4 | match |
| drc chk_ut_inv_6 | 0 | PASS | 20.2 | 0 violations |
| lvs-klayout chk_ut_inv_6 | - | PASS | 7.1 | match |
| lvs-netgen chk_ut_inv_6 | - | PASS | 0.4 | match |
| drc chk_ut_inv_8 | 0 | PASS | 19.2 | 0 violations |
| lvs-klayout chk_ut_inv_8 | - | PASS | 7.5 | match |
| lvs-netgen chk_ut_inv_8 | - | PASS | 0.4 | match |
| drc chk_ut_inv_12 | 0 | PASS | 20.7 | 0 violations |
| lvs-klayout chk_ut_inv_12 | - | PASS | 7.2 | match |
| lvs-netgen chk_ut_inv_12 | - | PASS | 0.4 | match |
| drc chk_ut_inv_16 | 0 | PASS | 21.0 | 0 violations |
| lvs-klayout chk_ut_inv_16 | - | PASS | 7.4 | match |
| lvs-netgen chk_ut_inv_16 | - | PASS | 0.4 | match |
| drc chk_ut_in | 0 | PASS | 21.5 | 0 violations |
| lvs-klayout chk_ut_in | - | PASS | 7.2 | match |
| lvs-netgen chk_ut_in | - | PASS | 0.4 | match |
| drc chk_ut_tap | 0 | PASS | 21.5 | 0 violations |
| lvs-klayout chk_ut_tap | - | PASS | 7.5 | match |
| lvs-netgen chk_ut_tap | - | PASS | 0.4 | match |
| drc chk_ut_capl | 0 | PASS | 18.9 | 0 violations |
| lvs-klayout chk_ut_capl | - | PASS | 7.5 | match |
| lvs-netgen chk_ut_capl | - | PASS | 0.4 | match |
| drc chk_ut_capr | 0 | PASS | 18.8 | 0 violations |
| lvs-klayout chk_ut_capr | - | PASS | 7.6 | match |
| lvs-netgen chk_ut_capr | - | PASS | 0.4 | match |
| drc chk_ut_fill | 0 | PASS | 20.6 | 0 violations |
| lvs-klayout chk_ut_fill | - | PASS | 7.2 | match |
| lvs-netgen chk_ut_fill | - | PASS | 0.4 | match |
| drc chk_ut_tie | 0 | PASS | 19.6 | 0 violations |
| lvs-klayout chk_ut_tie | - | PASS | 7.3 | match |
| lvs-netgen chk_ut_tie | - | PASS | 0.4 | match |
| drc abut | 0 | PASS | 35.1 | 0 violations |
| lvs-klayout abut | - | PASS | 12.2 | match |
| lvs-netgen abut | - | PASS | 1.6 | match |
| drc pairs | 0 | PASS | 43.2 | 0 violations |
| drc mixed | 0 | PASS | 29.5 | 0 violations |
| drc mixed | 0 | PASS | 29.8 | 0 violations |
| same lef | 778 | PASS | 0.0 | committed equals regenerated (778 lines) |
| same verilog | 255 | PASS | 0.0 | committed equals regenerated (255 lines) |
| same lib-ushertaper_typ_1p20V_25C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_slow_1p08V_125C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_fast_1p32V_m40C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
| same lib-ushertaper_typ_1p50V_25C | 950 | PASS | 0.0 | committed equals regenerated (950 lines) |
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
| same mag-ut_tap | 72 | PASS | 0.0 | committed equals regenerated (72 lines) |
| same mag-ut_capl | 74 | PASS | 0.0 | committed equals regenerated (74 lines) |
| same mag-ut_capr | 74 | PASS | 0.0 | committed equals regenerated (74 lines) |
| same mag-ut_fill | 28 | PASS | 0.0 | committed equals regenerated (28 lines) |
| same mag-ut_tie | 127 | PASS | 0.0 | committed equals regenerated (127 lines) |
| lef-boundary | 14 | PASS | 2.5 | 14 macros: SIZE equals the drawn boundary, every LEF pin rectangle a drawn pin shape |
| same param-tt | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-ss | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-vbn_range | 6 | PASS | 0.0 | committed equals regenerated (6 lines) |
| function | 84 | PASS | 1.1 | 84 cell corners agree (logic slices with Verilog, others by their DC test) |
| arc tt | 9 | PASS | 3.2 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss | 9 | PASS | 3.3 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff | 9 | PASS | 3.1 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc tt150 | 9 | PASS | 3.1 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss135 | 9 | PASS | 3.0 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff165 | 9 | PASS | 3.1 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| sta | 6 | PASS | 0.1 | OpenSTA read 6 Liberty files without warnings (read ushertaper_typ_1p20V_25C: 14 cells;read ushertaper_slow_1p08V_125C: 14 cells;read ushertaper_fast_1p32V_m40C: 14 cells;read ushertaper_typ_1p50V_25C: 14 cells;read ushertaper_slow_1p35V_125C: 14 cells;read ushertaper_fast_1p65V_m40C: 14 cells;) |
| lib library | 6 | PASS | 0.1 | 6 files, 84 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| xor | 15 | PASS | 2.5 | 15 cells of ours against 84 kit cells (Activ, GatPoly, Metal1): no copies |
| bodybias | 0 | PASS | 79.7 | VBN -0.8..+0.2 V on 3 benches at tt and ss: threshold follows VBN, p-well and nBuLay junctions reverse-biased, NMOS sources forward only above 0 V (within 10 % of leakage) |
| bias-liberty | 2 | PASS | 0.1 | 2 macros at VBN +0.2 and -0.8 V: delay lower at forward bias, leakage lower at reverse bias, 6 files read by OpenSTA |
| fit.test | 50 | PASS | 7.6 | 50 tests |
| damage drc-spacing | 1 | PASS | 42.7 | M1.b spacing cut caught |
| damage abut-psd | 4 | PASS | 44.8 | ut_inv_4's pSD 0.05 um short of its edge caught as pSD in the abutted pairs |
| damage lvs-nbulay | - | PASS | 18.9 | nBuLay removed caught by both LVS paths |
| damage lvs-tapcont | 3 | PASS | 19.0 | the p-well's 3 VBN tie contacts (its only ones) removed caught by both LVS paths |
| damage lef-pin | - | PASS | 0.0 | LEF pin A moved off its shape caught |
| damage lef-size | 2 | PASS | 4.5 | ut_inv_2's LEF SIZE a pitch wider than its drawing caught |
| damage cdl-fingers | 4 | PASS | 16.6 | ut_inv_4 schematic with 3 NMOS fingers against 4 drawn caught by lvs-netgen and lvs-klayout |
| damage cdl-tie-swap | - | PASS | 16.2 | ut_tie pins HI and LO swapped caught by lvs-netgen and lvs-klayout |
| damage lib-halved | 1 | PASS | 6.0 | halved cell_rise of ut_inv_1 caught by the arc re-simulation |
| damage lib-syntax | - | PASS | 0.1 | broken Liberty group caught by OpenSTA |
| damage lib-voltage | 1 | PASS | 0.1 | the 1.32 V corner's file declaring 1.20 V caught |
| damage lib-short | 4 | PASS | 0.1 | ut_inv_4's cell_fall a row short caught |
| damage xor-copy | 13 | PASS | 6.9 | planted copy of sg13g2_inv_1 caught by the XOR |
| damage bodybias-tap | - | PASS | 3.8 | tie contacts removed: the body-bias test fails as it must |
| tiler.test | 71 | PASS | 9.3 | 71 tests |
| sizer.test | 27 | PASS | 19.2 | 27 tests |
| drc ut_buf_225f | 0 | PASS | 19.8 | 0 violations |
| lvs-klayout ut_buf_225f | - | PASS | 6.9 | match |
| lvs-netgen ut_buf_225f | - | PASS | 0.4 | match |
| function ut_buf_225f | 8 | PASS | 0.0 | buf at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_225f | 4 | PASS | 2.4 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_buf_3p | 0 | PASS | 18.8 | 0 violations |
| lvs-klayout ut_buf_3p | - | PASS | 7.8 | match |
| lvs-netgen ut_buf_3p | - | PASS | 0.4 | match |
| function ut_buf_3p | 8 | PASS | 0.0 | not at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_3p | 6 | PASS | 2.4 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sampler | 0 | PASS | 23.7 | 0 violations |
| lvs-klayout ut_sampler | - | PASS | 7.2 | match |
| lvs-netgen ut_sampler | - | PASS | 0.4 | match |
| function ut_sampler | 4 | PASS | 0.0 | not at 4 corners, DC levels and timing sense agree |
| latchup ut_sampler | 20 | PASS | 2.4 | every part of 20 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_3p_tt | 0 | PASS | 17.9 | 0 violations |
| lvs-klayout ut_sz_3p_tt | - | PASS | 7.9 | match |
| lvs-netgen ut_sz_3p_tt | - | PASS | 0.4 | match |
| function ut_sz_3p_tt | 3 | PASS | 0.0 | buf at 3 corners, DC levels and timing sense agree |
| latchup ut_sz_3p_tt | 4 | PASS | 2.4 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_1p_ss | 0 | PASS | 18.5 | 0 violations |
| lvs-klayout ut_sz_1p_ss | - | PASS | 8.2 | match |
| lvs-netgen ut_sz_1p_ss | - | PASS | 0.4 | match |
| function ut_sz_1p_ss | 1 | PASS | 0.0 | buf at 1 corners, DC levels and timing sense agree |
| latchup ut_sz_1p_ss | 4 | PASS | 2.4 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_user_1p | 0 | PASS | 20.5 | 0 violations |
| lvs-klayout ut_user_1p | - | PASS | 7.3 | match |
| lvs-netgen ut_user_1p | - | PASS | 0.4 | match |
| function ut_user_1p | 5 | PASS | 0.0 | not at 5 corners, DC levels and timing sense agree |
| latchup ut_user_1p | 6 | PASS | 2.5 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| sizer.test | 27 | PASS | 19.2 | 27 tests |
| sizing 225f 261.92p tt | 2 | PASS | 22.4 | 2/8 36.3 um^2, path 258 ps (rise) against 262 ps less the guard; kit 23.6 um^2 |
| sizing 3p 534.49p tt | 4 | PASS | 30.1 | 4/38 98.0 um^2, path 528 ps (rise) against 534 ps less the guard; kit 87.1 um^2 |
| sizer row ut_sz_3p_tt | 4 | PASS | 0.5 | 4/38: OpenSTA rise 515.9 / fall 510.5 ps, the bench 528.2 / 512.6 ps, T = 534.5 ps at tt; OpenSTA's worst edge -2.298 % of T against the bench's, within the 1.000 % guard |
| limits ut_sz_3p_tt | 12 | PASS | 0.0 | max_capacitance 12.0 pF covers C_L = 3.00 pF; Y's transition at C_L at most 390 ps (max_transition 2.51 ns) |
| sizer row ut_sz_1p_ss | 2 | PASS | 0.4 | 2/13: OpenSTA rise 641.7 / fall 629.6 ps, the bench 652.3 / 631.6 ps, T = 670.1 ps at ss; OpenSTA's worst edge -1.579 % of T against the bench's, within the 1.000 % guard |
| limits ut_sz_1p_ss | 4 | PASS | 0.0 | max_capacitance 4.00 pF covers C_L = 1.00 pF; Y's transition at C_L at most 537 ps (max_transition 2.51 ns) |
| sizer held-out ho_470f | 2 | PASS | 26.3 | 2/8 36.3 um^2 meets 350.0 ps on the GDS extraction (343.9 ps); 0 smaller in the band and 2 outside it miss (2 of them above T itself); netlists agree within 0.01 % of T |
| sizer held-out ho_1p5 | 3 | PASS | 43.9 | 3/17 56.2 um^2 meets 480.0 ps on the GDS extraction (474.0 ps); 1 smaller in the band and 2 outside it miss (3 of them above T itself); netlists agree within 0.01 % of T |
| sizer held-out ho_2p2 | 3 | PASS | 104.6 | 3/29 78.0 um^2 meets 760.0 ps on the GDS extraction (751.1 ps); 4 smaller in the band and 2 outside it miss (5 of them above T itself); netlists agree within 0.00 % of T |
| damage sizer-maxcap | - | PASS | 0.1 | max_capacitance just below C_L is caught, just above passes |
| damage sizer-inv1 | 1 | PASS | 11.1 | ut_inv_1 is refused for max_capacitance 5 % above its limit and answers 5 % below it |
| damage sizer-edge | 1 | PASS | 5.7 | a spec 1 % under the worst edge is refused; the mean of both edges would have met it |
| damage sizer-lumped | - | PASS | 16.1 | a netlist with its supply resistance lumped is caught by the comparison with the GDS extraction |
| damage sizer-guard | - | PASS | 1.1 | a guard just below OpenSTA's difference from the bench is caught |
| same macro-ut_buf_225f.lef | 82 | PASS | 0.0 | committed equals regenerated (82 lines) |
| same macro-ut_buf_225f.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_slow_1p08V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_fast_1p32V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_typ_1p50V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_slow_1p35V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_fast_1p65V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C_vbnp0p20.lib | 119 | PASS | 0.0 | committed equals regenerated (119 lines) |
| same macro-ut_buf_225f_typ_1p20V_25C_vbnm0p80.lib | 119 | PASS | 0.0 | committed equals regenerated (119 lines) |
| same macro-ut_buf_3p.lef | 82 | PASS | 0.0 | committed equals regenerated (82 lines) |
| same macro-ut_buf_3p.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_slow_1p08V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_fast_1p32V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_typ_1p50V_25C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_slow_1p35V_125C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_fast_1p65V_m40C.lib | 143 | PASS | 0.0 | committed equals regenerated (143 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C_vbnp0p20.lib | 119 | PASS | 0.0 | committed equals regenerated (119 lines) |
| same macro-ut_buf_3p_typ_1p20V_25C_vbnm0p80.lib | 119 | PASS | 0.0 | committed equals regenerated (119 lines) |
| damage macro-fingers | 2 | PASS | 14.8 | stage 2's strip ut_inv_7 given 6 fingers in the CDL against 7 drawn caught by netgen and KLayout |
| damage macro-tapcont | 0 | PASS | 17.6 | the p+ contacts of row 0's 2 VBN ties removed caught by both LVS paths |
| damage macro-cut | 2 | PASS | 19.2 | the Metal2 join from stage 1 to stage 2 cut caught by both LVS paths |
| damage macro-polarity | 3 | PASS | 4.7 | N = 3 tiled against the N = 2 model: polarity flip caught |
| damage macro-latchup | 1 | PASS | 28.3 | taps 1 -> 0 (30 um apart): caught by our LU.a/LU.b check and the kit's DRC |
| damage macro-lef-track | 0 | PASS | 0.2 | LEF pin A 0.10 um off its track caught |
| lef library+macros | 19 | PASS | 0.1 | 19 macros: grid, SYMMETRY, DIRECTION, antenna LAYER; block pins on tracks at opposite edges |
| lef-read library+macros | 7 | PASS | 3.0 | OpenROAD, KLayout and Magic read 7 files with no warning |
| lib macros | 12 | PASS | 0.1 | 12 files, 12 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| sta | 16 | PASS | 0.1 | OpenSTA read 16 Liberty files without warnings (read ut_buf_225f_typ_1p20V_25C: 1 cells;read ut_buf_225f_slow_1p08V_125C: 1 cells;read ut_buf_225f_fast_1p32V_m40C: 1 cells;read ut_buf_225f_typ_1p50V_25C: 1 cells;read ut_buf_225f_slow_1p35V_125C: 1 cells;read ut_buf_225f_fast_1p65V_m40C: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnm0p80: 1 cells;read ut_buf_3p_typ_1p20V_25C: 1 cells;read ut_buf_3p_slow_1p08V_125C: 1 cells;read ut_buf_3p_fast_1p32V_m40C: 1 cells;read ut_buf_3p_typ_1p50V_25C: 1 cells;read ut_buf_3p_slow_1p35V_125C: 1 cells;read ut_buf_3p_fast_1p65V_m40C: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnm0p80: 1 cells;) |
| drc ut_demo | 0 | PASS | 134.1 | 0 violations |
| lvs-klayout ut_demo | - | PASS | 22.9 | match |
| sta-demo | 3 | PASS | 0.4 | tt and ss read and timed, 3 macro arcs on paths, no negative slack |
| pgrid-demo | 3 | PASS | 0.6 | VDD, VSS and VBN each one connected grid; VBN on 3 macros and the block pin |
| damage demo-swap | 225 | PASS | 46.4 | ut_buf_225f with A and Y swapped in its CDL caught by the block's LVS |
| drc ut_user | 0 | PASS | 63.2 | 0 violations |
| lvs-klayout ut_user | - | PASS | 11.5 | match |
| pgrid-user | 1 | PASS | 0.5 | VDD, VSS and VBN each one connected grid; VBN on 1 macros and the block pin |
| warnings | 19 | PASS | 0.0 | 19 flow logs, none of their 154 warnings about ut_user_1p's LEF or Liberty |
| drc ut_rows | 0 | PASS | 43.0 | 0 violations |
| lvs-klayout ut_rows | - | PASS | 9.6 | match |
| latchup ut_rows | 179 | PASS | 2.6 | every part of 179 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| pgrid-rows | 0 | PASS | 0.2 | VDD, VSS and VBN each one connected grid; VBN on 0 macros and the block pin |
| sta-rows | 1 | PASS | 0.4 | tt and ss timed with the kit's and our Liberty, paths to y1 y2 y3 through the slices' arcs and to k, no negative slack |
| rows-cells | 14 | PASS | 0.3 | all 14 slices placed by the flow in their region (1680 instances), 8 kinds of kit cell outside it |
| damage rows-tap | - | PASS | 8.0 | taps removed from the placed rows caught by the latch-up check |
| damage rows-nbulay | - | PASS | 20.2 | nBuLay removed from the placed rows caught by the block's LVS |

197 passed, 0 failed
