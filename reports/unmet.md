# Figures not yet met

Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against
reports/goals.md. A figure enters when its measured value misses its goal and leaves when it
is met; `make release` refuses while this list holds a row.

| figure | id | goal | measured | where measured |
|---|---|---|---|---|
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt | <= 1.0 ratio | 1.55 | reports/macros.md |
| ut_buf_3p's area (LEF SIZE) | macro-area-ut_buf_3p | <= 200 um^2 | 287.0 | reports/macros.md |
| ut_buf_225f's area (LEF SIZE) | macro-area-ut_buf_225f | <= 40 um^2 | 54.9 | reports/macros.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_3p | \|x\| <= 10 % | -42.9 | reports/macros.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_225f | \|x\| <= 10 % | -61.3 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_3p-ss | \|x\| <= 10 % | +48.5 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_3p-tt | \|x\| <= 10 % | +46.2 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_225f-ss | \|x\| <= 10 % | +48.3 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_225f-tt | \|x\| <= 10 % | +43.2 | reports/macros.md |
| `make test` wall time on 2 cores | ci-time | <= 30 min | not measured | reports/ci.md; issues 13, 15 |
