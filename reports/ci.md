# CI: the summary of the last `make test`

Written by scripts/summary.tcl at the end of `make test` (run with 2 cores available; the 2-core figure is measured with `taskset -c 0,1 make test`).

- checks: 213; passed: 213; failed: 0
- total wall time of the make run: 3876 s (64.6 min)
- slowest checks: drc ut_demo (200.4 s), sizer held-out ho_2p2 (154.8 s), drc ut_spine (148.9 s), bodybias (124.1 s), drc ut_user (95.0 s)
- seconds are each check's own wall time; checks run side by side under make -j, so they add up to more than the total

| check | count | result | seconds | figure |
|---|---|---|---|---|
| model.test | 46 | PASS | 1.0 | 46 tests |
| unmet.test | 10 | PASS | 0.5 | 10 tests |
| drc chk_ut_inv_1 | 0 | PASS | 32.5 | 0 violations |
| lvs-klayout chk_ut_inv_1 | - | PASS | 11.4 | match |
| lvs-netgen chk_ut_inv_1 | - | PASS | 0.7 | match |
| drc chk_ut_inv_2 | 0 | PASS | 31.0 | 0 violations |
| lvs-klayout chk_ut_inv_2 | - | PASS | 11.4 | match |
| lvs-netgen chk_ut_inv_2 | - | PASS | 0.5 | match |
| drc chk_ut_inv_3 | 0 | PASS | 33.3 | 0 violations |
| lvs-klayout chk_ut_inv_3 | - | PASS | 12.1 | match |
| lvs-netgen chk_ut_inv_3 | - | PASS | 0.6 | match |
| drc chk_ut_inv_4 | 0 | PASS | 35.2 | 0 violations |
| lvs-klayout chk_ut_inv_4 | - | PASS | 12.1 | match |
| lvs-netgen chk_ut_inv_4 | - | PASS | 0.6 | match |
| drc chk_ut_inv_6 | 0 | PASS | 34.0 | 0 violations |
| lvs-klayout chk_ut_inv_6 | - | PASS | 12.0 | match |
| lvs-netgen chk_ut_inv_6 | - | PASS | 0.5 | match |
| drc chk_ut_inv_8 | 0 | PASS | 32.1 | 0 violations |
| lvs-klayout chk_ut_inv_8 | - | PASS | 11.8 | match |
| lvs-netgen chk_ut_inv_8 | - | PASS | 0.7 | match |
| drc chk_ut_inv_12 | 0 | PASS | 33.5 | 0 violations |
| lvs-klayout chk_ut_inv_12 | - | PASS | 12.1 | match |
| lvs-netgen chk_ut_inv_12 | - | PASS | 0.5 | match |
| drc chk_ut_inv_16 | 0 | PASS | 34.1 | 0 violations |
| lvs-klayout chk_ut_inv_16 | - | PASS | 12.6 | match |
| lvs-netgen chk_ut_inv_16 | - | PASS | 0.7 | match |
| drc chk_ut_in | 0 | PASS | 34.3 | 0 violations |
| lvs-klayout chk_ut_in | - | PASS | 11.5 | match |
| lvs-netgen chk_ut_in | - | PASS | 0.7 | match |
| drc chk_ut_tap | 0 | PASS | 37.0 | 0 violations |
| lvs-klayout chk_ut_tap | - | PASS | 11.3 | match |
| lvs-netgen chk_ut_tap | - | PASS | 0.9 | match |
| drc chk_ut_capl | 0 | PASS | 35.8 | 0 violations |
| lvs-klayout chk_ut_capl | - | PASS | 11.8 | match |
| lvs-netgen chk_ut_capl | - | PASS | 0.7 | match |
| drc chk_ut_capr | 0 | PASS | 38.2 | 0 violations |
| lvs-klayout chk_ut_capr | - | PASS | 11.3 | match |
| lvs-netgen chk_ut_capr | - | PASS | 0.8 | match |
| drc chk_ut_fill | 0 | PASS | 39.9 | 0 violations |
| lvs-klayout chk_ut_fill | - | PASS | 12.0 | match |
| lvs-netgen chk_ut_fill | - | PASS | 0.7 | match |
| drc chk_ut_tie | 0 | PASS | 37.2 | 0 violations |
| lvs-klayout chk_ut_tie | - | PASS | 12.1 | match |
| lvs-netgen chk_ut_tie | - | PASS | 0.7 | match |
| drc abut | 0 | PASS | 58.9 | 0 violations |
| lvs-klayout abut | - | PASS | 22.1 | match |
| lvs-netgen abut | - | PASS | 2.2 | match |
| drc pairs | 0 | PASS | 54.6 | 0 violations |
| drc mixed | 0 | PASS | 47.6 | 0 violations |
| drc mixed | 0 | PASS | 45.8 | 0 violations |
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
| lef-boundary | 14 | PASS | 2.9 | 14 macros: SIZE equals the drawn boundary, every LEF pin rectangle a drawn pin shape |
| same param-tt | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-ss | 21 | PASS | 0.0 | committed equals regenerated (21 lines) |
| same param-vbn_range | 6 | PASS | 0.0 | committed equals regenerated (6 lines) |
| function | 84 | PASS | 1.8 | 84 cell corners agree (logic slices with Verilog, others by their DC test) |
| arc tt | 9 | PASS | 5.8 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss | 9 | PASS | 5.2 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff | 9 | PASS | 4.9 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc tt150 | 9 | PASS | 5.0 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss135 | 9 | PASS | 4.9 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ff165 | 9 | PASS | 5.5 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| sta | 6 | PASS | 0.1 | OpenSTA read 6 Liberty files without warnings (read ushertaper_typ_1p20V_25C: 14 cells;read ushertaper_slow_1p08V_125C: 14 cells;read ushertaper_fast_1p32V_m40C: 14 cells;read ushertaper_typ_1p50V_25C: 14 cells;read ushertaper_slow_1p35V_125C: 14 cells;read ushertaper_fast_1p65V_m40C: 14 cells;) |
| lib library | 6 | PASS | 0.1 | 6 files, 84 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| xor | 15 | PASS | 2.9 | 15 cells of ours against 84 kit cells (Activ, GatPoly, Metal1): no copies |
| bodybias | 0 | PASS | 124.1 | VBN -0.8..+0.2 V on 3 benches at tt and ss: threshold follows VBN, p-well and nBuLay junctions reverse-biased, NMOS sources forward only above 0 V (within 10 % of leakage) |
| bias-liberty | 2 | PASS | 0.2 | 2 macros at VBN +0.2 and -0.8 V: delay lower at forward bias, leakage lower at reverse bias, 6 files read by OpenSTA |
| fit.test | 50 | PASS | 13.4 | 50 tests |
| damage drc-spacing | 1 | PASS | 58.6 | M1.b spacing cut caught |
| damage abut-psd | 4 | PASS | 64.6 | ut_inv_4's pSD 0.05 um short of its edge caught as pSD in the abutted pairs |
| damage lvs-nbulay | - | PASS | 27.4 | nBuLay removed caught by both LVS paths |
| damage lvs-tapcont | 3 | PASS | 25.4 | the p-well's 3 VBN tie contacts (its only ones) removed caught by both LVS paths |
| damage lef-pin | - | PASS | 0.0 | LEF pin A moved off its shape caught |
| damage lef-size | 2 | PASS | 7.2 | ut_inv_2's LEF SIZE a pitch wider than its drawing caught |
| damage cdl-fingers | 4 | PASS | 27.0 | ut_inv_4 schematic with 3 NMOS fingers against 4 drawn caught by lvs-netgen and lvs-klayout |
| damage cdl-tie-swap | - | PASS | 26.9 | ut_tie pins HI and LO swapped caught by lvs-netgen and lvs-klayout |
| damage lib-halved | 1 | PASS | 7.7 | halved cell_rise of ut_inv_1 caught by the arc re-simulation |
| damage lib-syntax | - | PASS | 0.1 | broken Liberty group caught by OpenSTA |
| damage lib-voltage | 1 | PASS | 0.1 | the 1.32 V corner's file declaring 1.20 V caught |
| damage lib-short | 4 | PASS | 0.1 | ut_inv_4's cell_fall a row short caught |
| damage xor-copy | 13 | PASS | 8.9 | planted copy of sg13g2_inv_1 caught by the XOR |
| damage bodybias-tap | - | PASS | 5.5 | tie contacts removed: the body-bias test fails as it must |
| tiler.test | 71 | PASS | 9.9 | 71 tests |
| sizer.test | 27 | PASS | 20.2 | 27 tests |
| drc ut_buf_225f | 0 | PASS | 24.4 | 0 violations |
| lvs-klayout ut_buf_225f | - | PASS | 10.1 | match |
| lvs-netgen ut_buf_225f | - | PASS | 0.5 | match |
| function ut_buf_225f | 8 | PASS | 0.0 | buf at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_225f | 4 | PASS | 3.0 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_buf_3p | 0 | PASS | 28.8 | 0 violations |
| lvs-klayout ut_buf_3p | - | PASS | 9.7 | match |
| lvs-netgen ut_buf_3p | - | PASS | 0.5 | match |
| function ut_buf_3p | 8 | PASS | 0.0 | not at 8 corners, DC levels and timing sense agree |
| latchup ut_buf_3p | 6 | PASS | 3.5 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sampler | 0 | PASS | 34.7 | 0 violations |
| lvs-klayout ut_sampler | - | PASS | 11.5 | match |
| lvs-netgen ut_sampler | - | PASS | 0.7 | match |
| function ut_sampler | 4 | PASS | 0.1 | not at 4 corners, DC levels and timing sense agree |
| latchup ut_sampler | 20 | PASS | 3.2 | every part of 20 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_3p_tt | 0 | PASS | 23.5 | 0 violations |
| lvs-klayout ut_sz_3p_tt | - | PASS | 9.2 | match |
| lvs-netgen ut_sz_3p_tt | - | PASS | 0.5 | match |
| function ut_sz_3p_tt | 3 | PASS | 0.0 | buf at 3 corners, DC levels and timing sense agree |
| latchup ut_sz_3p_tt | 4 | PASS | 3.0 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_sz_1p_ss | 0 | PASS | 27.9 | 0 violations |
| lvs-klayout ut_sz_1p_ss | - | PASS | 10.2 | match |
| lvs-netgen ut_sz_1p_ss | - | PASS | 0.6 | match |
| function ut_sz_1p_ss | 1 | PASS | 0.0 | buf at 1 corners, DC levels and timing sense agree |
| latchup ut_sz_1p_ss | 4 | PASS | 4.2 | every part of 4 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| drc ut_user_1p | 0 | PASS | 35.5 | 0 violations |
| lvs-klayout ut_user_1p | - | PASS | 11.3 | match |
| lvs-netgen ut_user_1p | - | PASS | 0.6 | match |
| function ut_user_1p | 5 | PASS | 0.1 | not at 5 corners, DC levels and timing sense agree |
| latchup ut_user_1p | 6 | PASS | 4.0 | every part of 6 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| sizer.test | 27 | PASS | 20.2 | 27 tests |
| sizing 225f 261.92p tt | 2 | PASS | 25.4 | 2/8 36.3 um^2, path 258 ps (rise) against 262 ps less the guard; kit 23.6 um^2 |
| sizing 3p 534.49p tt | 4 | PASS | 37.3 | 4/38 98.0 um^2, path 528 ps (rise) against 534 ps less the guard; kit 87.1 um^2 |
| sizer row ut_sz_3p_tt | 4 | PASS | 0.8 | 4/38: OpenSTA rise 515.9 / fall 510.5 ps, the bench 528.2 / 512.6 ps, T = 534.5 ps at tt; OpenSTA's worst edge -2.298 % of T against the bench's, within the 1.000 % guard |
| limits ut_sz_3p_tt | 12 | PASS | 0.0 | max_capacitance 12.0 pF covers C_L = 3.00 pF; Y's transition at C_L at most 390 ps (max_transition 2.51 ns) |
| sizer row ut_sz_1p_ss | 2 | PASS | 0.4 | 2/13: OpenSTA rise 641.7 / fall 629.6 ps, the bench 652.3 / 631.6 ps, T = 670.1 ps at ss; OpenSTA's worst edge -1.579 % of T against the bench's, within the 1.000 % guard |
| limits ut_sz_1p_ss | 4 | PASS | 0.0 | max_capacitance 4.00 pF covers C_L = 1.00 pF; Y's transition at C_L at most 537 ps (max_transition 2.51 ns) |
| sizer held-out ho_470f | 2 | PASS | 37.5 | 2/8 36.3 um^2 meets 350.0 ps on the GDS extraction (343.9 ps); 0 smaller in the band and 2 outside it miss (2 of them above T itself); netlists agree within 0.01 % of T |
| sizer held-out ho_1p5 | 3 | PASS | 65.9 | 3/17 56.2 um^2 meets 480.0 ps on the GDS extraction (474.0 ps); 1 smaller in the band and 2 outside it miss (3 of them above T itself); netlists agree within 0.01 % of T |
| sizer held-out ho_2p2 | 3 | PASS | 154.8 | 3/29 78.0 um^2 meets 760.0 ps on the GDS extraction (751.1 ps); 4 smaller in the band and 2 outside it miss (5 of them above T itself); netlists agree within 0.00 % of T |
| damage sizer-maxcap | - | PASS | 0.2 | max_capacitance just below C_L is caught, just above passes |
| damage sizer-inv1 | 1 | PASS | 14.8 | ut_inv_1 is refused for max_capacitance 5 % above its limit and answers 5 % below it |
| damage sizer-edge | 1 | PASS | 7.6 | a spec 1 % under the worst edge is refused; the mean of both edges would have met it |
| damage sizer-lumped | - | PASS | 25.7 | a netlist with its supply resistance lumped is caught by the comparison with the GDS extraction |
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
| damage macro-fingers | 2 | PASS | 27.1 | stage 2's strip ut_inv_7 given 6 fingers in the CDL against 7 drawn caught by netgen and KLayout |
| damage macro-tapcont | 0 | PASS | 29.4 | the p+ contacts of row 0's 2 VBN ties removed caught by both LVS paths |
| damage macro-cut | 2 | PASS | 31.3 | the Metal2 join from stage 1 to stage 2 cut caught by both LVS paths |
| damage macro-polarity | 3 | PASS | 6.2 | N = 3 tiled against the N = 2 model: polarity flip caught |
| damage macro-latchup | 1 | PASS | 47.8 | taps 1 -> 0 (30 um apart): caught by our LU.a/LU.b check and the kit's DRC |
| damage macro-lef-track | 0 | PASS | 0.2 | LEF pin A 0.10 um off its track caught |
| lef library+macros | 19 | PASS | 0.2 | 19 macros: grid, SYMMETRY, DIRECTION, antenna LAYER; block pins on tracks at opposite edges |
| lef-read library+macros | 7 | PASS | 4.9 | OpenROAD, KLayout and Magic read 7 files with no warning |
| lib macros | 12 | PASS | 0.1 | 12 files, 12 cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state |
| sta | 16 | PASS | 0.1 | OpenSTA read 16 Liberty files without warnings (read ut_buf_225f_typ_1p20V_25C: 1 cells;read ut_buf_225f_slow_1p08V_125C: 1 cells;read ut_buf_225f_fast_1p32V_m40C: 1 cells;read ut_buf_225f_typ_1p50V_25C: 1 cells;read ut_buf_225f_slow_1p35V_125C: 1 cells;read ut_buf_225f_fast_1p65V_m40C: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_225f_typ_1p20V_25C_vbnm0p80: 1 cells;read ut_buf_3p_typ_1p20V_25C: 1 cells;read ut_buf_3p_slow_1p08V_125C: 1 cells;read ut_buf_3p_fast_1p32V_m40C: 1 cells;read ut_buf_3p_typ_1p50V_25C: 1 cells;read ut_buf_3p_slow_1p35V_125C: 1 cells;read ut_buf_3p_fast_1p65V_m40C: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_3p_typ_1p20V_25C_vbnm0p80: 1 cells;) |
| drc ut_demo | 0 | PASS | 200.4 | 0 violations |
| lvs-klayout ut_demo | - | PASS | 34.2 | match |
| sta-demo | 3 | PASS | 0.5 | tt and ss read and timed, 3 macro arcs on paths, no negative slack |
| pgrid-demo | 3 | PASS | 0.7 | VDD, VSS and VBN each one connected grid; VBN on 3 macros and the block pin |
| damage demo-swap | 225 | PASS | 68.9 | ut_buf_225f with A and Y swapped in its CDL caught by the block's LVS |
| drc ut_user | 0 | PASS | 95.0 | 0 violations |
| lvs-klayout ut_user | - | PASS | 18.1 | match |
| pgrid-user | 1 | PASS | 0.9 | VDD, VSS and VBN each one connected grid; VBN on 1 macros and the block pin |
| warnings | 19 | PASS | 0.0 | 19 flow logs, none of their 154 warnings about ut_user_1p's LEF or Liberty |
| drc ut_rows | 0 | PASS | 69.5 | 0 violations |
| lvs-klayout ut_rows | - | PASS | 14.8 | match |
| latchup ut_rows | 179 | PASS | 3.9 | every part of 179 transistor diffusions within 20 um of a tie (LU.a, LU.b) |
| pgrid-rows | 0 | PASS | 0.5 | VDD, VSS and VBN each one connected grid; VBN on 0 macros and the block pin |
| sta-rows | 1 | PASS | 0.7 | tt and ss timed with the kit's and our Liberty, paths to y1 y2 y3 through the slices' arcs and to k, no negative slack |
| rows-cells | 14 | PASS | 0.4 | all 14 slices placed by the flow in their region (1680 instances), 8 kinds of kit cell outside it |
| damage rows-tap | - | PASS | 11.8 | taps removed from the placed rows caught by the latch-up check |
| damage rows-nbulay | - | PASS | 28.7 | nBuLay removed from the placed rows caught by the block's LVS |
| spine-band | 3 | PASS | 0.2 | 3 candidates built on the routed net at ss, the model +8.4 .. +8.5 % off ngspice, within the net band -2 .. +12 % |
| load.test | 16 | PASS | 3.1 | 16 tests |
| spine-sdc | 11 | PASS | 0.0 | the spine block's SDC, spec and corner-to-RC pairs are the README's (11 rows) |
| spine-block | 1 | PASS | 0.3 | a kit flop and inv_1 drive ut_spine_buf; net y reaches 44 kit cells over 186 um |
| spine-sta | 1200 | PASS | 2.0 | routed answer meets T = 1200.0 ps at tt (937.7 ps) and ss (1155.7 ps) in OpenSTA; the lumped answer gives 1140.1 / 1491.4 ps |
| spine-verify | 12 | PASS | 0.9 | macro-verify meets T on the routed net at tt and ss; OpenSTA's path at most +12.684 % of it (stated -3 .. +15 %), its arc within +12.586 % (stated 15 %) |
| spine-pi | 6 | PASS | 20.6 | the sizer's Pi bench gives the macro's arc within -6.407 % of OpenSTA on the routed net at tt and ss (tolerance 8 %) |
| spine-centre | 378 | PASS | 44.0 | at the net's centre the wire alone drops from 378.3 to 143.5 ps and OpenSTA's path from 1155.7 to 985.0 ps at ss; the answer there (896.6 ps on the bench) beats the fastest candidate where it was (3/10/31/101, 925.5 ps) |
| drc ut_spine | 0 | PASS | 148.9 | 0 violations |
| lvs-klayout ut_spine | - | PASS | 24.8 | match |
| pgrid-spine | 1 | PASS | 2.1 | VDD, VSS and VBN each one connected grid; VBN on 1 macros and the block pin |
| damage spine-r10 | 43 | PASS | 8.3 | one segment of y (the largest R x C behind it, 43.8 Ohm) x10: macro-verify's verdict at ss turns from met to missed |
| damage spine-pin | - | PASS | 2.2 | a pin not on net y is one clear error (sizer and macro-verify, no file); a pin on it is taken |
| damage spine-wire | 0 | PASS | 0.7 | T 0.1 % below the wire alone (378.3 ps to ld[10].u:A over 1 - 9 %) refused by the wire's rule; 0.1 % above, not |
| damage spine-sdc | 0 | PASS | 0.1 | a README period 0.1 ns off and an SDC derate the README does not state are each caught (the true files pass) |
| damage spine-gates | 2 | PASS | 5.8 | macro-verify's path and arc tolerances and the Pi bench's, 2 % under their measured differences, fail and 2 % over pass; T 0.1 % under OpenSTA's routed path fails, 0.1 % over passes |

213 passed, 0 failed
