# ushertaper

Tapered-buffer macros for the IHP SG13G2 open process kit, built from leaf "slices" whose
NMOS sit in an isolated p-well biased by its own net VBN, with a stage-selection model after
B. S. Cherkauer and E. G. Friedman ("A Design Methodology for Low Power, Reduced Area,
Reliable CMOS Buffers"). Tcl throughout (tclsh and Magic 8.3 Tcl), with Magic, netgen,
ngspice, KLayout and the kit's own `run_drc.py` / `run_lvs.py`.

## Set-up on a fresh machine

```
make          # draws the slices, writes their LEF, recomputes the paper's tables
make test     # rebuilds every cell from source and runs every check (one summary line each)
```

Needs on PATH: `tclsh` 8.6, `magic` 8.3, `netgen`, `klayout` 0.30, `ngspice`; the kit in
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
| `verilog/ushertaper.v` | Verilog models with `specify` blocks |
| `tcl/model.tcl`, `tcl/tables.tcl`, `tcl/units.tcl` | the paper's equations (2)-(11), N_opt tables, unit parsing |
| `bin/ushertaper` | command-line front end of the model (`bin/ushertaper --help`) |
| `scripts/check.tcl` | the sign-off checks on one GDS: kit DRC, KLayout LVS, Magic+netgen LVS |
| `tests/` | `model/` (tcltest), `signoff/` (test arrays), `damage/` (planted faults that must be caught), `cases/` (inputs the project wrote) |
| `reports/` | `signoff.md` (per cell and array), `paper.md` (the paper's tables recomputed), `template.md` |

### Slices so far
`ut_inv_1` (1-finger inverter), `ut_tap` (body-bias tap: p+ to VBN through a Metal3 via
stack, n+ to VDD), `ut_capl` / `ut_capr` (isolation end caps). Pins: `A` (Metal1 pad), `Y`
(Metal2), `VDD`/`VSS` (Metal1 rails), `VBN` (Metal3 track). `ut_sub` is a test-only
substrate tie, never part of a macro.

## Make targets
`cells`, `lef`, `arrays` build; `drc`, `lvs`, `signoff`, `views`, `damage`, `test-model`
check; `report` writes `reports/signoff.md`; `paper` writes `reports/paper.md`;
`views-update` refreshes the committed `mag/` and `lef/` after a reviewed change.
Logs sit beside each artifact under `build/`.

## The model on the command line

```
bin/ushertaper taper  --cl 45p --n 5 --params params/paper_table3.par
bin/ushertaper select --cl 45p --f 25MHz --pmax 300m --tmax 15n --polarity inverting \
                      --params params/paper_table3.par
bin/ushertaper table  --from 200f --to 10n --params params/paper_table3.par
```

Values take SI prefixes and units (`3p`, `225fF`, `15n`, `300mW`, `25MHz`). Bad input gives
one `ushertaper: error:` line and exit status 1. The SG13G2 parameter set
(`params/sg13g2_tt.par`) comes from the characterisation flow.
