# CI: the summary of the last `make test`

Written by scripts/summary.tcl at the end of `make test` (run with 8 cores available; the 2-core figure is measured with `taskset -c 0,1 make test`).

- checks: 120; passed: 120; failed: 0
- total wall time of the make run: 372 s (6.2 min)
- slowest checks: drc ut_demo (151.7 s), bodybias (64.2 s), damage drc-spacing (51.6 s), damage demo-swap (45.9 s), drc abut (42.9 s)
- seconds are each check's own wall time; checks run side by side under make -j, so they add up to more than the total

| check | count | result | seconds | figure |
|---|---|---|---|---|
| model.test | 46 | PASS | 0.4 | 46 tests |
| unmet.test | 10 | PASS | 0.2 | 10 tests |
| drc chk_ut_inv_1 | 0 | PASS | 29.8 | 0 violations |
| lvs-klayout chk_ut_inv_1 | - | PASS | 9.9 | match |
| lvs-netgen chk_ut_inv_1 | - | PASS | 0.5 | match |
| drc chk_ut_inv_2 | 0 | PASS | 29.9 | 0 violations |
| lvs-klayout chk_ut_inv_2 | - | PASS | 9.8 | match |
| lvs-netgen chk_ut_inv_2 | - | PASS | 0.5 | match |
| drc chk_ut_inv_3 | 0 | PASS | 29.8 | 0 violations |
| lvs-klayout chk_ut_inv_3 | - | PASS | 9.9 | match |
| lvs-netgen chk_ut_inv_3 | - | PASS | 0.5 | match |
| drc chk_ut_inv_4 | 0 | PASS | 30.1 | 0 violations |
| lvs-klayout chk_ut_inv_4 | - | PASS | 10.0 | match |
| lvs-netgen chk_ut_inv_4 | - | PASS | 0.5 | match |
| drc chk_ut_inv_6 | 0 | PASS | 30.1 | 0 violations |
| lvs-klayout chk_ut_inv_6 | - | PASS | 9.9 | match |
| lvs-netgen chk_ut_inv_6 | - | PASS | 0.5 | match |
| drc chk_ut_inv_8 | 0 | PASS | 29.9 | 0 violations |
| lvs-klayout chk_ut_inv_8 | - | PASS | 9.0 | match |
| lvs-netgen chk_ut_inv_8 | - | PASS | 0.6 | match |
| drc chk_ut_inv_12 | 0 | PASS | 30.7 | 0 violations |
| lvs-klayout chk_ut_inv_12 | - | PASS | 8.6 | match |
| lvs-netgen chk_ut_inv_12 | - | PASS | 0.6 | match |
| drc chk_ut_inv_16 | 0 | PASS | 31.6 | 0 violations |
| lvs-klayout chk_ut_inv_16 | - | PASS | 8.7 | match |
| lvs-netgen chk_ut_inv_16 | - | PASS | 0.6 | match |
| drc chk_ut_in | 0 | PASS | 33.3 | 0 violations |
| lvs-klayout chk_ut_in | - | PASS | 8.6 | match |
| lvs-netgen chk_ut_in | - | PASS | 0.5 | match |
| drc chk_ut_tap | 0 | PASS | 34.0 | 0 violations |
| lvs-klayout chk_ut_tap | - | PASS | 8.5 | match |
| lvs-netgen chk_ut_tap | - | PASS | 0.7 | match |
| drc chk_ut_capl | 0 | PASS | 32.3 | 0 violations |
| lvs-klayout chk_ut_capl | - | PASS | 8.5 | match |
| lvs-netgen chk_ut_capl | - | PASS | 0.7 | match |
| drc chk_ut_capr | 0 | PASS | 31.9 | 0 violations |
| lvs-klayout chk_ut_capr | - | PASS | 8.7 | match |
| lvs-netgen chk_ut_capr | - | PASS | 0.7 | match |
| drc chk_ut_fill | 0 | PASS | 31.8 | 0 violations |
| lvs-klayout chk_ut_fill | - | PASS | 8.6 | match |
| lvs-netgen chk_ut_fill | - | PASS | 0.7 | match |
| drc chk_ut_tie | 0 | PASS | 30.4 | 0 violations |
| lvs-klayout chk_ut_tie | - | PASS | 8.5 | match |
| lvs-netgen chk_ut_tie | - | PASS | 0.6 | match |
| drc abut | 0 | PASS | 42.9 | 0 violations |
| lvs-klayout abut | - | PASS | 15.0 | match |
| lvs-netgen abut | - | PASS | 1.8 | match |
| same lef | 739 | PASS | 0.0 | committed equals regenerated (739 lines) |
| same verilog | 255 | PASS | 0.0 | committed equals regenerated (255 lines) |
| same lib-ushertaper_tt_1p20V_25C | 833 | PASS | 0.0 | committed equals regenerated (833 lines) |
| same lib-ushertaper_ss_1p08V_125C | 833 | PASS | 0.0 | committed equals regenerated (833 lines) |
| same mag-ut_inv_1 | 110 | PASS | 0.0 | committed equals regenerated (110 lines) |
| same mag-ut_inv_2 | 136 | PASS | 0.0 | committed equals regenerated (136 lines) |
| same mag-ut_inv_3 | 167 | PASS | 0.0 | committed equals regenerated (167 lines) |
| same mag-ut_inv_4 | 193 | PASS | 0.0 | committed equals regenerated (193 lines) |
| same mag-ut_inv_6 | 250 | PASS | 0.0 | committed equals regenerated (250 lines) |
| same mag-ut_inv_8 | 307 | PASS | 0.0 | committed equals regenerated (307 lines) |
| same mag-ut_inv_12 | 421 | PASS | 0.0 | committed equals regenerated (421 lines) |
| same mag-ut_inv_16 | 535 | PASS | 0.0 | committed equals regenerated (535 lines) |
| same mag-ut_in | 107 | PASS | 0.0 | committed equals regenerated (107 lines) |
| same mag-ut_tap | 64 | PASS | 0.0 | committed equals regenerated (64 lines) |
| same mag-ut_capl | 29 | PASS | 0.0 | committed equals regenerated (29 lines) |
| same mag-ut_capr | 29 | PASS | 0.0 | committed equals regenerated (29 lines) |
| same mag-ut_fill | 28 | PASS | 0.0 | committed equals regenerated (28 lines) |
| same mag-ut_tie | 140 | PASS | 0.0 | committed equals regenerated (140 lines) |
| same param-tt | 17 | PASS | 0.0 | committed equals regenerated (17 lines) |
| same param-ss | 17 | PASS | 0.0 | committed equals regenerated (17 lines) |
| same param-vbn_range | 6 | PASS | 0.0 | committed equals regenerated (6 lines) |
| function | 28 | PASS | 0.4 | 28 cell corners agree (logic slices with Verilog, others by their DC test) |
| arc tt | 9 | PASS | 4.2 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| arc ss | 9 | PASS | 4.3 | 9 cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF |
| sta | 2 | PASS | 0.1 | OpenSTA read 2 Liberty files without warnings (read ushertaper_tt_1p20V_25C: 14 cells;read ushertaper_ss_1p08V_125C: 14 cells;) |
| xor | 15 | PASS | 3.0 | 15 cells of ours against 84 kit cells (Activ, GatPoly, Metal1): no copies |
| bodybias | 0 | PASS | 64.2 | VBN -0.8..+0.2 V on 3 benches at tt and ss: threshold follows VBN, p-well and nBuLay junctions reverse-biased, NMOS sources forward only above 0 V (within 10 % of leakage) |
| bias-liberty | 2 | PASS | 0.1 | 2 macros at VBN +0.2 and -0.8 V: delay lower at forward bias, leakage lower at reverse bias, 6 files read by OpenSTA |
| fit.test | 46 | PASS | 7.3 | 46 tests |
| damage drc-spacing | 1 | PASS | 51.6 | M1.b spacing cut caught |
| damage lvs-nbulay | - | PASS | 24.3 | nBuLay removed caught by both LVS paths |
| damage lvs-tapcont | - | PASS | 24.1 | the only VBN tap's contacts removed caught by both LVS paths |
| damage lef-pin | - | PASS | 0.0 | LEF pin A moved off its shape caught |
| damage cdl-fingers | 4 | PASS | 21.9 | ut_inv_4 schematic with 3 NMOS fingers against 4 drawn caught by lvs-netgen and lvs-klayout |
| damage cdl-tie-swap | - | PASS | 22.0 | ut_tie pins HI and LO swapped caught by lvs-netgen and lvs-klayout |
| damage lib-halved | 1 | PASS | 8.7 | halved cell_rise of ut_inv_1 caught by the arc re-simulation |
| damage lib-syntax | - | PASS | 0.1 | broken Liberty group caught by OpenSTA |
| damage xor-copy | 13 | PASS | 8.7 | planted copy of sg13g2_inv_1 caught by the XOR |
| damage bodybias-tap | - | PASS | 5.0 | tap contacts removed: the body-bias test fails as it must |
| tiler.test | 60 | PASS | 9.0 | 60 tests |
| drc ut_buf_225f | 0 | PASS | 24.2 | 0 violations |
| lvs-klayout ut_buf_225f | - | PASS | 8.4 | match |
| lvs-netgen ut_buf_225f | - | PASS | 0.5 | match |
| function ut_buf_225f | 2 | PASS | 0.0 | buf at 2 corners, DC levels and timing sense agree |
| drc ut_buf_3p | 0 | PASS | 31.4 | 0 violations |
| lvs-klayout ut_buf_3p | - | PASS | 8.4 | match |
| lvs-netgen ut_buf_3p | - | PASS | 0.5 | match |
| function ut_buf_3p | 2 | PASS | 0.0 | not at 2 corners, DC levels and timing sense agree |
| drc ut_sampler | 0 | PASS | 35.6 | 0 violations |
| lvs-klayout ut_sampler | - | PASS | 9.0 | match |
| lvs-netgen ut_sampler | - | PASS | 0.5 | match |
| function ut_sampler | 2 | PASS | 0.0 | not at 2 corners, DC levels and timing sense agree |
| same macro-ut_buf_225f.lef | 76 | PASS | 0.0 | committed equals regenerated (76 lines) |
| same macro-ut_buf_225f.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_ss_1p08V_125C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C_vbnp0p20.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_225f_tt_1p20V_25C_vbnm0p80.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p.lef | 88 | PASS | 0.0 | committed equals regenerated (88 lines) |
| same macro-ut_buf_3p.v | 20 | PASS | 0.0 | committed equals regenerated (20 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_ss_1p08V_125C.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C_vbnp0p20.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| same macro-ut_buf_3p_tt_1p20V_25C_vbnm0p80.lib | 118 | PASS | 0.0 | committed equals regenerated (118 lines) |
| damage macro-fingers | 2 | PASS | 20.8 | stage 2 slice 0 given 3 fingers in the CDL against 6 drawn caught by netgen and KLayout |
| damage macro-tapcont | 0 | PASS | 23.6 | the p+ contacts of row 0's 2 VBN taps removed caught by both LVS paths |
| damage macro-cut | 2 | PASS | 23.4 | the Metal2 join from stage 1 to stage 2 cut caught by both LVS paths |
| damage macro-polarity | 3 | PASS | 5.0 | N = 3 tiled against the N = 2 model: polarity flip caught |
| drc ut_demo | 0 | PASS | 151.7 | 0 violations |
| lvs-klayout ut_demo | - | PASS | 22.4 | match |
| sta-demo | 3 | PASS | 0.5 | tt and ss read and timed, 3 macro arcs on paths, no negative slack |
| pgrid-demo | 3 | PASS | 0.6 | VDD, VSS and VBN each one connected grid; VBN on 3 macros and the block pin |
| damage demo-swap | 225 | PASS | 45.9 | ut_buf_225f with A and Y swapped in its CDL caught by the block's LVS |
