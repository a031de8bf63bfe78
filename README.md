# ushertaper

Tapered-buffer macros for the IHP SG13G2 open process kit, built from leaf "slices" whose
NMOS sit in an isolated p-well biased by its own net VBN, with a stage-selection model after
B. S. Cherkauer and E. G. Friedman ("A Design Methodology for Low Power, Reduced Area,
Reliable CMOS Buffers"). Tcl throughout (tclsh and Magic 8.3 Tcl), with Magic, netgen,
ngspice, KLayout and the kit's own `run_drc.py` / `run_lvs.py`.

## Set-up on a fresh machine

```
make          # draws the slices, writes their LEF, Verilog and Liberty, recomputes the model's
              # tables, and tiles the two default macros (225 fF and 3 pF) with every view
make test     # rebuilds every cell and macro from source, places and routes the demonstrator
              # block and runs every check (a table: check, count, result, seconds; then
              # "N passed, N failed"; also reports/ci.md), and ends with the list of figures
              # not yet met (reports/unmet.md)
```

## Figures not yet met, and releases

`reports/goals.md` holds every figure the project holds itself to (model error, area against the
kit, macro area, CI time, ...) with its goal. The step that measures a figure writes it to
`build/figures/`; `make test` judges them all (`reports/figures.md`) and prints the misses last
(`reports/unmet.md`, the one list of figures not yet met; a goal nobody measured counts as
unmet). `make release VERSION=v1.0` tags and writes `build/release/ushertaper-v1.0.tar.gz` only
when that list is empty and no goal is looser than at the last tag (`tests/unmet` shows both
refusals).

Needs on PATH: `tclsh` 8.6, `magic` 8.3, `netgen`, `klayout` 0.30, `ngspice`, `openroad`, `sta`,
`yosys`; OpenROAD-flow-scripts in `$FLOW_HOME` (platform `ihp-sg13g2`); the kit in
`$PDK_ROOT/ihp-sg13g2`; `$PYTHON_EXE`, a Python with the `klayout` module, for the kit's
`run_drc.py` and `run_lvs.py`. The Makefile sets `PDK=ihp-sg13g2` itself. `make -j$(nproc)`
is safe. CI (`.ci/run`) runs `make test` and nothing else.

## What is here

| path | what |
|---|---|
| `tcl/template.tcl` | the slice template: every number of the slice geometry (um); why each is what it is: `reports/template.md` |
| `layout/slices.tcl` | Magic Tcl that draws the slices rectangle by rectangle on the template |
| `layout/array.tcl` | tiles slices into abutted rows, odd rows mirrored (test arrays now, macros later) |
| `layout/magic_batch.tcl` | the one Magic batch entry (draw, place, extract, LEF) |
| `mag/*.mag` | the drawn slices (committed; `make test` checks they equal a fresh drawing) |
| `cdl/ushertaper.cdl` | hand-written schematics (M-form CDL for KLayout; netgen's X-form is derived) |
| `lef/ushertaper.lef` | LEF abstracts written by Magic (committed; checked against a fresh one) |
| `verilog/ushertaper.v` | Verilog models with `specify` blocks (delays from our characterisation) |
| `lib/ushertaper_<corner>.lib` | Liberty at the six corners the kit ships, named as the kit names its files (`typ_1p20V_25C`, `typ_1p50V_25C`, `slow_1p08V_125C`, `slow_1p35V_125C`, `fast_1p32V_m40C`, `fast_1p65V_m40C`): NLDM 7x7 (input transition 18.6 ps .. 2.5074 ns, the kit's axis; load 1 .. 640 fF, 0.1x .. 4x every slice's design load of 10 fF a finger), internal power, leakage per input state, `max_transition` 2.5074 ns on A, `max_capacitance` on Y where its transition reaches 2.5074 ns at the slowest input edge, `pg_pin` VDD/VSS/VBN with VBN as `pwell`; from ngspice on the Magic R+C extraction |
| `flow/` | the integration kit for a user's OpenROAD-flow-scripts block (see "Use a macro in your block") |
| `tcl/char.tcl`, `scripts/char_cell.tcl` | characterisation benches (extract, transient grid, DC points, switching threshold) |
| `tcl/fit.tcl`, `scripts/characterise.tcl`, `params/sg13g2_*.par` | alpha-power fits, C_x, C_y, A_OH, A_ctv: the model's constants for our slices |
| `tcl/model.tcl`, `tcl/tables.tcl`, `tcl/units.tcl` | the paper's equations (2)-(11), N_opt tables, unit parsing |
| `bin/ushertaper` | command-line front end of the model and the tiler (`bin/ushertaper --help`) |
| `tcl/figures.tcl`, `scripts/unmet.tcl`, `scripts/release.tcl` | measured figures against `reports/goals.md`; the list of figures not yet met; the release gate |
| `tcl/sizer.tcl`, `tcl/bench.tcl`, `tcl/kitsol.tcl`, `tcl/kitlib.tcl`, `scripts/sizing_report.tcl`, `scripts/calibrate.tcl` | the sizer (its guard and the model's band: `params/sizer_band.par`); the fair bench; the kit's solutions (smallest, fastest); the kit's Liberty as OpenSTA reads it; reports/sizing.md; the model's calibration and the area model on tiled macros |
| `tcl/tiler.tcl`, `tcl/macro.tcl` | the tiler: stages, rounding to fingers, strips, columns, rows, taps, joins (plan); the macro's views (Magic tiling, R+C extraction, ngspice at the six corners, LEF, CDL, Verilog, Liberty) |
| `macros/` | the default macros' LEF, Verilog and Liberty (committed; checked against a fresh build) |
| `scripts/check.tcl` | the sign-off checks on one GDS: kit DRC, KLayout LVS, Magic+netgen LVS |
| `mk/sizer.mk` | the Makefile's fragment for the sizer: its answers, its checks, reports/sizing.md |
| `tcl/load.tcl`, `scripts/macro_verify.tcl`, `mk/spine.mk` | the loads the bench drives (a capacitance, a Pi, a routed net from SPEF with its pins' capacitances, the wire's own delay); `make macro-verify` (a built macro on a routed net at every corner); the spine block's fragment (see "Large load nets") |
| `tests/` | `abut/` (slices abutted by KLayout from their own GDS),  `model/`, `fit/`, `tiler/`, `unmet/` (tcltest), `sizer/` (the sizer's gates in tcltest; its answers in OpenSTA and on the extraction of their GDS; its planted faults), `macro/` (a macro's function against its Verilog; the tiler's planted faults), `signoff/` (test arrays), `function/` (extracted ngspice against Verilog), `arc/` (Liberty arc re-simulated), `sta/` (OpenSTA reads the Liberty), `lib/` (the Liberty rules: corner, 7x7, axes, pin limits), `lef/` (the LEF rules, and OpenROAD, KLayout and Magic reading it with no warning), `user/` (the user's block: no warning about our views), `rows/` (the slices placed by OpenROAD beside the kit's rows: count, timing, taps and nBuLay taken out), `spine/` (the loads in tcltest; the spine block: OpenSTA against T, macro-verify and the Pi bench against OpenSTA, the macro at its net's centre, the SDC against this README, the net's model band, planted faults), `xor/` (no cell equals a kit cell), `bodybias/` (the VBN range and the body-bias Liberty), `damage/` (planted faults that must be caught), `cases/` (inputs the project wrote) |
| `reports/` | `signoff.md` (per cell and array), `library.md` (beside the kit's inverters), `characterisation.md`, `bodybias.md`, `nopt_sg13g2.md` (N_opt tables for our slices), `paper.md` (the paper's tables recomputed), `template.md`, `macros.md` (model checks, area by part, rival N, the kit on the fair bench), `sizing.md` (the sizer against the kit's smallest, spec by spec), `rows.md` (the slices placed and routed by OpenROAD), `spine.md` (the sizer on a routed net: block ut_spine), `goals.md`, `figures.md`, `unmet.md` (the figures and the ones not yet met), `ci.md` (the last `make test` summary) |

### Slices
`ut_inv_1`, `_2`, `_3`, `_4`, `_6`, `_8`, `_12`, `_16` (inverters of n fingers, Wn 0.74 um and
Wp 1.12 um per finger; the tiler draws a strip of any other n the same way), `ut_in` (input
stage: one narrow finger), `ut_tap` (0.96 um body-bias tap: p+ to VBN through a riser to the
Metal3 track, n+ to VDD), `ut_capl` / `ut_capr` (isolation end caps: the ring's side and a
body tie), `ut_fill` (0.48 um filler), `ut_tie` (HI and LO through transistors). Pins: `A` and
`Y` at the left and right ends of one Metal2 track below the NMOS, clear of the gates (a tiler
joins Y to the next A with one Metal2 rectangle), `HI` (Metal2), `LO` (Metal1), `VDD`/`VSS`
(Metal1 rails), `VBN` (Metal3 track on the VDD line, shared by the two rows that meet there).
Each slice's own GDS is safe to abut in any tool: pSD runs to its side edges (the PMOS band of the
logic slices, a strip along the VDD line in the taps and caps, so every row carries pSD along its
whole VDD line), and nothing but the shared rails, wells, nBuLay, VBN track and that pSD strip
crosses its top or bottom edge (`make test` assembles every ordered pair in both row orientations
and random rows with taps at the latch-up reach in KLayout from `build/gds/*.gds` and runs the
kit's DRC on them; each LEF SIZE and pin is compared with the GDS boundary and pin shapes).
`ut_sub` is a test-only substrate tie, never part of a macro. Every transistor diffusion needs a
tie within 20 um (LU.a, LU.b): a row closes with the end caps, and a `ut_tap` goes wherever the
caps' ties do not reach (`scripts/latchup.rb` checks every portion of every diffusion).

## Make targets
`cells`, `lef`, `arrays`, `char`, `verilog`, `liberty` build; `drc`, `lvs`, `signoff`, `views`,
`libcheck`, `damage`, `test-model` check; `report` writes `reports/signoff.md`,
`library-report` `reports/library.md`, `characterise` the `params/` and
`reports/characterisation.md`, `nopt` `reports/nopt_sg13g2.md`, `paper` `reports/paper.md`;
`macros`, `macro-checks`, `macros-report` and `macros-update` do the same for the
default macros (see Macros); `macro NAME= CL= [N= | TMAX= CORNER= POLARITY=]` tiles and signs off
any macro, `sizing-report` writes `reports/sizing.md`, `rows-block` places and routes the slices as row cells (`reports/rows.md`), `spine-block` sizes for a routed net and closes the loop on `tests/cases/ut_spine` (`reports/spine.md`), `macro-verify NAME= SPEF= NET=` re-simulates a built macro on a routed net, `release VERSION=` cuts a release. `pictures` draws the test arrays with KLayout and `plots` the fits with gnuplot (Debian's
`gnuplot-nox`; `make plots` stops at once, before any work, when gnuplot is missing), both into
`build/png/`. `views-update` refreshes the committed `mag/`, `lef/`,
`verilog/` and `lib/` after a reviewed change. Logs sit beside each artifact under `build/`.

## Macros

```
bin/ushertaper macro --cl 3p --n 3 --name my_buf          # N given
bin/ushertaper macro --cl 500f --tmax 400p --polarity inverting   # N chosen by the model
```

writes `build/macro/NAME/` (or `--out DIR`): `NAME.mag`, `NAME.gds`, `NAME.lef` (`CLASS BLOCK`,
`SYMMETRY X Y`, SIZE the rows' frame on the 0.48 x 3.78 grid, pin `A` on Metal3 at the west edge and
`Y` on Metal3 at the east edge, both centred on the platform's Metal3 track at y = 0.96 um, the
horizontal layer's own direction; `VDD` and `VSS` on Metal4 straps the block's full height, `VBN`
on a Metal4 strap and on Metal3 at the west edge of every row (`USE GROUND`, as a well-bias pin such
as sky130's `VNB`); antenna data with its `LAYER`; the rest one obstruction per layer),
`NAME.cdl` (from the stage list, for LVS), `NAME.v` (buf or not by N, `specify` at the design
load), `NAME_<corner>.lib` at the kit's six corners (7x7 NLDM: the kit's input transitions to
2.5074 ns, loads 0.1x .. 4x C_L; from ngspice on the Magic R+C extraction, with the wells'
junctions) and `NAME.stages.md` (each stage's F^(i-1), fingers, strips and rounding error), and
the typical Liberty again at both ends of the VBN range, 3x3 around C_L (`NAME_typ_1p20V_25C_vbnp0p20.lib`,
forward bias, faster; `..._vbnm0p80.lib`, reverse bias, less leakage; reports/bodybias.md gives
the amounts). `--corners "tt ss"` limits the corners (tt, ss, ff, tt150, ss135, ff165); `--grid block`
writes each corner's Liberty on a 3x5 grid (the kit's first, second and fourth input transitions,
0.1x .. 1.5x C_L), enough for one block's own timing behind a kit inverter, with no body-bias
Liberty, in a third of the full grid's time. Every view
is written in a temporary folder under `$TMPDIR` that replaces DIR only when the macro is
complete: a run that fails or is killed leaves no file in DIR. N is bounded so that F stays at or
above 2 (a smaller step costs delay and area); C_L must carry a unit and stay at or below 1 uF.

Stage 1 is the unit inverter `ut_inv_1` (the model's C_y); stage i has F^(i-1) fingers rounded,
drawn as one strip. The macro is a row of columns spanning all its rows: the left end cap, the
stages, taps where the latch-up rules need them, the right end cap. A stage may be split into one
strip per row (all its A pins at one x, its Y pins joined on Metal4); rows mirror about their
rails. The row count is the one with the least area whose longer side is at most `--aspect`
(default 16) times the shorter (reports/template.md says why 16). The default macros
`ut_buf_225f` (N = 2, 8.64 x 3.78 um) and `ut_buf_3p` (N = 3, 49.92 x 3.78 um) are built by
`make` (`make macros`); `make macro-checks` signs them off (kit DRC, both LVS paths, function at
tt and ss, our latch-up check, committed views, planted faults) and `make macros-report` writes
`reports/macros.md` (with each macro's area by part). `make macros-update` refreshes `macros/`.
`make macro NAME=my_buf CL=500f [N=3 | TMAX=400p [CORNER=tt]] [POLARITY=inverting]` tiles any
macro the CLI can make and signs it off; `make macro-picture NAME=my_buf` draws it into
`build/png/my_buf.png`.

## Sizing: the smallest macro that meets a delay spec

```
bin/ushertaper macro --cl 3p --tmax 500p --corner tt --name my_buf   # the sizer
bin/ushertaper macro --cl 2p --stages 4/16/60 --tmax 500p --corner tt  # a stage list of yours, judged
make macro NAME=my_buf CL=3p TMAX=500p CORNER=tt                      # the sizer's answer, signed off
make sizing-report                                                    # reports/sizing.md
```

The spec is the path as a user's OpenSTA sees it (tcl/bench.tcl). `--cl` is a capacitor at the
macro's output; for a routed net (a clock spine, a wide bus) see "Large load nets" below. A kit inverter (`--driver`,
default `sg13g2_inv_1`) fed by a 100 ps edge (20-80 %, what `set_input_transition 0.1` means with the
kit's 20/80 % slew thresholds) drives the macro, which drives C_L. T runs from the driver's input at
50 % to the load at 50 %: the driver's delay is the kit's own Liberty's at the corner (into the
macro's input capacitance as the driver charges it), the macro's is ngspice's on its Magic R+C
extraction behind the driver extracted from the kit's GDS (the real edge at A). T is met on the
**worst edge**, the larger of Y rising and Y falling (`--edge mean` judges the mean of both, the rule
before issue 18); the CLI and reports/sizing.md say which edge set the answer. Both sides of every
comparison keep their supply nets' resistance: our macros' VDD, VSS and VBN as the kit's cells' VDD
and VSS.

A candidate meets T when the bench gives at most T (1 - guard) and it keeps within its own views'
limits: Y's transition on the bench within max_transition (2.5074 ns) and C_L within
max_capacitance (Y's transition at C_L behind the slowest input edge of the Liberty grid within
max_transition, the rule the Liberty's max_capacitance is written by); a broken limit is named.
**The guard is 1.0 %** (`params/sizer_band.par`): it covers the differences measured between the
bench and the independent benches of `make test` (OpenSTA on the kit's and the macro's Liberty:
-2.3 .. +0.4 % of T on the worst edge; ngspice on the extraction of the macro's GDS: within 0.01 %).

The sizer's candidates are N = 1..6 stages, stage 1 of any size up to 16 fingers or `--cin-max`,
even tapers to C_L with every stage rounded down or up, and smaller tapers whose last stage drives
more. The calibrated model (the driver's Liberty delay, then k_cal x (3) stage by stage, each edge on
its own) has a measured error band on the path delay (`params/sizer_band.par`, measured by `make
sizing-report` over every macro it builds). Every candidate whose model delay is within that band of
T (1 - guard) is built, extracted and simulated in order of the tiler's exact plan area until one
meets T, so no smaller candidate of the list within the band meets it; `candidate i of n` counts them.
At most `--max-builds` (default 40) are built; when the limit bites the error says how many remain
and which is next. A T below the fastest achievable is refused, naming both in ps. The paper's rule
(`select`, (3) as printed) is printed beside the answer.

`reports/sizing.md` compares the answers with the kit's smallest solution (any kit inverter or
buffer, two in series, or a chain of kit inverters sized for the load) on the same bench and rule,
at 225 fF, 1 pF, 3 pF and 10 pF, tt and ss, six specs each, with the candidates built before each
answer, probes just outside the band, the fastest of each side per load, and the model's band as
measured. `make test` re-runs rows of it and holds the sizer against independent benches
(`tests/sizer`): two rows (3 pF at tt, 1 pF at ss) built with their Liberty must meet T in OpenSTA
within the guard and keep their Liberty's limits; three loads it does not use
(`tests/cases/sizer/heldout.txt`) must meet T on the extraction of their GDS (read by Magic with the
kit's tech less its cifinput PNP rule, which would drop our PMOS), with every smaller candidate
within the band, and the next two outside it, missing; planted faults (a max_capacitance below C_L,
ut_inv_1 just past its max_capacitance, a spec 1 % under the worst edge, a netlist with its supplies
lumped, a guard just below OpenSTA's difference) must each be caught.

The model (tcl/model.tcl `delay_stages`) is (3) taken stage by stage: each stage's input edge
is the one that drives it (stage 1's the driver's), edges as 20-80 % transitions as in the bench
and the Liberty, currents with the fitted channel-length modulation; with lambda = 0, whole
transitions and an even taper it is (3) as printed. Its calibration factor k_cal (about 1) is
fitted per corner on chains of library slices (scripts/calibrate.tcl), none of them a macro it is
judged on; reports/characterisation.md lists the fits, the chains and the area model (8) fitted on
tiled macros with its residuals.

## Large load nets: size for the routed net

A clock spine or a wide bus is a resistive net, not a capacitor at the macro's pin. `--cl C`
assumes the capacitor: T is judged at Y, where OpenSTA puts the macro's own arc. On a routed net
the farthest load sees Y's edge through the wire's resistance, and that delay belongs to the net,
not to the buffer. Give the sizer the load as the block has it:

```
bin/ushertaper macro --spef 6_final.spef --net y --tmax 1200p --corner ss --polarity noninverting --name my_buf
bin/ushertaper macro --load-pi 220 0.26p 2.09p --tmax 600p --corner tt      # OpenSTA's Pi model of the net
make macro-verify NAME=my_buf SPEF=6_final.spef NET=y [PIN=ld/A] [TMAX=1200p] [CORNERS="tt ss"] [JUDGE="tt ss"]
```

- **`--spef FILE --net NET`** reads the net from OpenROAD's SPEF (OpenRCX, `6_final.spef`): every
  resistor and capacitor of it (coupling capacitance grounded at its full value, as OpenSTA does by
  default), each load pin's input capacitance from the kit's Liberty at the corner (the SPEF's `*D`
  names the cell; `--netlist 6_final.v` when it does not; a port adds nothing). The bench drives that
  network and T is judged at the **latest load pin of each edge** (the reports name it), or at
  `--pin inst/pin`. A pin that is not on the net, or a net that is not in the file, is one error
  line. The macro's views are made for the net's whole capacitance at the corner.
- **`--load-pi R C_NEAR C_FAR`** is OpenSTA's reduction of the net at its driver (`report_dcalc`
  prints it as `Pi model C2 (near) Rpi C1 (far)`). T is judged at Y, as OpenSTA's arc: the Pi stands
  for the net as the driver sees it, not for any load pin, so the wire's delay to the loads is not in
  it; use `--spef` for that.
- **The wire alone.** Before any build the sizer simulates the net with an ideal step at Y: the
  delay to the judged pin is what no buffer can remove. When it reaches T (1 - guard) the sizer stops
  with one line, e.g. on the spine block below `the wire forbids T = 420 ps at ss: the wire alone (an
  ideal step at Y) takes 388 ps to ld[6].u:A, 92 % of 420 ps (T less the 9.0 % guard is 382 ps); a
  larger buffer cannot fix a resistive net ...`, exit 1 and no file. Otherwise it
  prints the wire's share and goes on; a T below the fastest achievable names the wire's share too.
- **The guard on a net is 9 % at ss** (`guard_net`, `params/sizer_band.par`): OpenSTA adds each load's
  wire delay by Elmore's delay, an upper bound of the RC tree's 50 % delay, and takes the macro's arc at
  an effective capacitance: on the spine block below its path to the farthest load comes out 6.5 to
  8.7 % longer than ngspice's on the same net at ss (8.7 to 12.7 % at tt, where the guard is 13 %);
  an answer that meets T (1 - guard) on the bench also meets T in the user's OpenSTA. The model on a net
  is (3) at the net's whole capacitance plus the wire's own delay; its measured band there is wider
  (`band ... worst-net`, up to +12 %: lumping the net's capacitance at Y ignores the wire's
  shielding), so more candidates are built.
- **One RC corner.** The platform's OpenRCX rules hold one process corner (`rcx_patterns.rules`,
  `DensityRate 1`): every PVT corner is timed on the one SPEF; only the pins' capacitances and the
  transistors follow the corner.

**The closed loop.** Size on the lumped guess, place and route, size again on the routed net's SPEF
(the macro's footprint changes, so its net does a little), route again, and check the new net:
`make macro-verify` re-simulates the built macro (its R+C extraction, the kit inverter in front) on
the routed net at every corner (`CORNERS`, default the six), prints the path and the slack to T per
corner and edge, writes `build/verify/NAME.md`, and exits 1 when a corner of `JUDGE` (default the
corner the macro was sized at; T from the macro's own `NAME.spec`, or `TMAX=`) misses. `MACRO_DIR=`
points it at a macro built elsewhere than `build/macro/NAME`.

**Measured on the block** `tests/cases/ut_spine` (`make spine-block`, reports/spine.md): a kit flop
and `sg13g2_inv_1` drive a noninverting macro; its net `y` goes to 44 kit `sg13g2_inv_16` spread
over 186 um of a 240 um die (their ports in groups along three edges); the macro's centre at 20 %,
15 % of the core, towards the south-west corner where OpenROAD's macro placer put it. T = 1200 ps at
ss:

- sized for the lumped guess C_L = 2 pF, the sizer answers 2/10 (39.9 um^2, 1.16 ns at Y on the
  bench). Routed, that net has 2.08 kOhm of wire and 75 fF, and OpenSTA's path to the farthest load
  is 1491 ps at ss (1140 ps at tt): the lumped answer misses T by 291 ps, and the wire is why;
- sized on that block's SPEF, the sizer answers 3/18 (58.1 um^2, 1.08 ns on the bench at ss, 3
  candidates built): the wire alone takes 388 ps of it (32 % of T), the macro's own arc about
  430 ps. Routed again with it (its net: 2.18 kOhm), OpenSTA gives 938 ps at tt and 1156 ps at ss:
  it meets T, and `make macro-verify` on that new net closes the loop (met at tt and ss, 1085 ps at
  ss, OpenSTA 6.5 to 12.7 % above it);
- what to change when the wire dominates: **put the macro at its net's centre.** The same 3/18 at
  the core's centre cuts the wire alone from 378 to 144 ps and OpenSTA's path from 1156 to 985 ps
  at ss. A larger buffer does less: the fastest of the sizer's candidates where the macro was
  (3/10/31/101, by the model) gives 926 ps on the bench at ss, the 58 um^2 answer at the centre
  897 ps. When even the centre is too far, split the loads among macros, each at the centre of its
  group, or give the net a wider, higher route; neither is measured here yet.

The spine block (tests/spine/sdc.tcl compares these with the block's SDC and mk/spine.mk):

| item | value |
|---|---|
| clock period | 10.0 ns |
| input transition | 0.1 ns |
| output delay | 1.0 ns |
| output load | 0.01 pF |
| derate | none |
| limits | the Liberty files' |
| T | 1200p |
| sizing corner | ss |
| lumped guess | 2p |
| corner to RC | tt: 6_final.spef, ss: 6_final.spef |

The checks (`make test`): OpenSTA on both blocks at tt and ss (the routed answer must meet T);
`make macro-verify` on the routed block against OpenSTA there, the path to the farthest load within
-3 .. +15 % (OpenSTA longer, by Elmore) and the macro's arc within 15 % (OpenSTA's at an effective
capacitance, the bench's on the net's every R and C); the sizer's Pi bench on OpenSTA's own Pi of
that net within 8 % of OpenSTA's arc; the net's model band against every candidate built; the macro
at the centre; the routed block's kit DRC, KLayout LVS and power grid; the block's shape (>= 40 kit
loads over >= 150 um, a kit flop in front); and planted faults: one segment's resistance x10 in the
SPEF turns macro-verify's verdict, a pin not on the net is one error line, T just past the wire
alone is refused on one side and not on the other, each tolerance 2 % past its measured difference
fails on one side and passes on the other, and the SDC or README off by a value is caught.

## The model on the command line

```
bin/ushertaper taper  --cl 45p --n 5 --params params/paper_table3.par
bin/ushertaper select --cl 45p --f 25MHz --pmax 300m --tmax 15n --polarity inverting \
                      --params params/paper_table3.par
bin/ushertaper table  --from 200f --to 10n --params params/paper_table3.par
```

Values take SI prefixes and units (`3p`, `225fF`, `15n`, `300mW`, `25MHz`); a bare number
(`--cl 3`) is refused. Bad input gives one `ushertaper: error:` line, in ps, fF and pF, and exit
status 1. The SG13G2 parameter set
(`params/sg13g2_tt.par`, the default; `params/sg13g2_ss.par`) comes from `make characterise`.

## Body bias (VBN)

The kit states no range for VBN; ours is measured (`tests/bodybias`, `params/vbn_range.par`,
reports/bodybias.md): **VBN from -0.8 V to +0.2 V**. The reverse end keeps the NMOS drain
n+/p-well junction at or below 2.0 V reverse (VDD - VBN; the kit's lowest stated breakdown of an
isolated LV NMOS); the forward end is where the forward-biased NMOS source junctions would draw
more than 10 % of the buffer's own leakage at 125 C. The benches carry the wells' junctions
measured on the layout (`scripts/wells.rb`: p-well/NWell-nBuLay as the kit's `dpwdnw`,
nBuLay/substrate as `ddnwpsub`). Connect VBN to VSS when no bias is wanted.

## Use a macro in your block

For a block of your own on OpenROAD-flow-scripts (platform `ihp-sg13g2`):

1. Make the macro and sign it off (kit DRC, both LVS paths, function at every corner, latch-up):

   ```
   make macro NAME=my_buf CL=1p              # N by the model; or N=3, or TMAX=400p CORNER=tt
   ```

   Its views are in `build/macro/my_buf/` (LEF, GDS, CDL, Verilog, Liberty at the six corners).

2. In your design's `config.mk`, after `PLATFORM`, `DESIGN_NAME` and your files:

   ```
   export UT_HOME   = /path/to/ushertaper
   export UT_MACROS = $(UT_HOME)/build/macro/my_buf
   include $(UT_HOME)/flow/ushertaper.mk
   ```

   `UT_MACROS` takes one folder per macro. The kit adds the macros' LEF, GDS and Liberty
   (typical, slow and fast at 1.20/1.08/1.32 V) to the flow, sets a 4 um halo (`UT_HALO`; the
   platform's 40 um would leave an 8 um macro alone in a field), cuts the rows around the macros
   (`flow/tapcell.tcl`), builds the power grid (`flow/pdn.tcl`: the platform's, with TopMetal1
   stripes of each supply every `UT_TM1_PITCH` = 6.56 um so that any macro 8.2 um or wider lies
   under one of each, and a Metal5 grid over every macro joining its Metal4 VDD/VSS straps), and
   takes VBN to a block pin (`flow/vbn.tcl`): each macro's VBN pin, on its west edge, is strapped
   on Metal3 to the die's west edge, where the block pin `VBN` is; signal pins stay off that edge.
   `UT_VBN = VSS` ties VBN to ground instead (no body bias, no pin). Keep the macros at different
   heights when VBN has a pin. Drive the `VBN` pin within **-0.8 V .. +0.2 V** (reports/bodybias.md:
   reverse for less leakage, forward for speed); 0 V is the characterised point.

3. Instantiate the macro like a cell; VDD, VSS and VBN are connected by the kit:

   ```
   my_buf u_buf (.A(a), .Y(y));
   ```

   In the SDC, keep the resizer off the macro's load net (`set_dont_touch [get_nets y]`): the
   macro is the buffer.

4. Placement is OpenROAD's macro placer's, or yours (`MACRO_PLACEMENT_TCL` with `place_macro`);
   put a macro at a y on the 0.48 um Metal3 track grid and its A and Y pins lie on tracks.

5. Sign-off with the kit's decks: DRC on the flow's `6_final.gds`; for LVS, write the block's
   CDL with `openroad -no_init -exit flow/write_cdl.tcl` (env `UT_ODB` = the flow's
   `6_final.odb`, `UT_MASTERS` = the platform's `cdl/sg13g2_stdcell.cdl` and a CDL of the macros:
   `tclsh scripts/cdl_merge.tcl macros.cdl cdl/ushertaper.cdl build/macro/my_buf/my_buf.cdl`,
   `UT_OUT` = the block's CDL), and compare against the GDS with the macros flattened
   (`klayout -b -r scripts/flatten_macros.rb -rd in=6_final.gds -rd out=flat.gds -rd macros=my_buf`).

`make user-block` does exactly this for `tests/cases/ut_user` (kit flops driving a 1 pF load
through `ut_user_1p`, made by `make macro NAME=ut_user_1p CL=1p`): ORFS places and routes it, then
the kit's DRC, the kit's KLayout LVS, OpenROAD's power-grid check of VDD, VSS and VBN, and no
warning about our LEF or Liberty in any of the flow's logs.

## Demonstrator block

`make demo` runs OpenROAD-flow-scripts (`demo/config.mk`, platform `ihp-sg13g2`, work folder
`build/demo`) on `demo/ut_demo.v`: kit flops and gates drive `ut_buf_225f` (load: 5 kit
`sg13g2_inv_16`, 218 fF), `ut_buf_3p` (69 of them, 3.0 pF) and `ut_sampler` (a test macro with one of
every leaf slice). It uses the integration kit (`flow/`) as a user's block does, with the macros
placed by hand (`demo/macros.tcl`). Then: the kit's DRC on the merged GDS, the kit's KLayout
LVS against the flow's CDL with our macros' transistor-level CDL (macros flattened in a copy of the GDS),
OpenSTA at tt and ss with the kit's and our Liberty, OpenROAD's power-grid check of VDD, VSS and VBN,
and a planted fault (the 225 fF macro's A and Y swapped in its CDL). Figures: `reports/demo.md`.
`make demo-picture` draws the block into `build/png/ut_demo.png`.

## The slices as row cells

The slices are standard cells on the kit's `CoreSite` (0.48 x 3.78 um), so OpenROAD can place them
itself, in a region of rows beside the kit's. `make rows-block` runs OpenROAD-flow-scripts on
`tests/cases/ut_rows` (work folder `build/rows`): a kit flop feeds a taper of slices (`ut_in`,
`ut_inv_1` .. `ut_inv_16`), a second chain and `ut_tie` sit beside it, kit inverters take a node of the
taper. The slices' region is a voltage domain over the core's upper part (`domain.tcl`,
`UT_REGION` in `config.mk`): `initialize_floorplan` gives it rows of its own and leaves six rows free
between it and the kit's rows, the boundary that keeps the rings, nBuLay and the VBN track clear of
the kit's wells (`tapcell.tcl` puts empty rows under a placement blockage there, for the detailed
placer). In the region, `place_endcaps` closes every row with `ut_capl`/`ut_capr` and
`place_tapcells` puts a `ut_tap` every 2 x 19.68 um in a row, rows staggered (the template's
`tap_reach` on the site grid; what they put in the kit's rows is taken out); filler insertion fills
the region with `ut_fill` (`fill.tcl`) and the kit's rows with the kit's fillers. The flow reads the
committed `lef/ushertaper.lef` and `lib/ushertaper_*.lib` and each slice's own GDS (`build/gds`).
Supplies (`pdn.tcl`, `straps.tcl`): VDD and VSS are the Metal1 rails; each of VDD, VSS and VBN runs
on a Metal4 trunk over an end-cap column to a block pin on the die's bottom edge, with a stack on
every kit rail the VDD and VSS trunks cross. Never connect the region's VDD rails to an upper grid
with via stacks on the rail: the VBN track (Metal3) lies over every VDD rail of our rows, and such a
stack shorts VBN to VDD. VDD is taken from the right caps' n+ tie instead, as a macro's VDD strap is.
Checks: the kit's DRC on the merged GDS, the kit's KLayout LVS against the flow's netlist with the
kit's and our hand-written CDL, our latch-up check (LU.a/LU.b, each well's diffusions to that well's
ties), OpenROAD's power-grid check of VDD, VSS and VBN, OpenSTA at tt and ss with the kit's and our
Liberty, the count of every slice the flow placed (only in the region; the kit's cells only outside
it), and planted faults (taps taken out: the latch-up check; nBuLay removed: LVS, since the kit's
cells tie the substrate to VSS outside the rings). Figures: `reports/rows.md`; `make rows-picture` draws the
block.
