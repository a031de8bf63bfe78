# Figures not yet met

Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against
reports/goals.md. A figure enters when its measured value misses its goal and leaves when it
is met; `make release` refuses while this list holds a row.

| figure | id | goal | measured | where measured |
|---|---|---|---|---|
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt | <= 2.0 ratio | 3.00 | reports/macros.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_225f | \|x\| <= 10 % | -32.9 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_3p-ss | \|x\| <= 10 % | +48.2 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_3p-tt | \|x\| <= 10 % | +44.8 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_225f-ss | \|x\| <= 10 % | +52.5 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-ut_buf_225f-tt | \|x\| <= 10 % | +46.6 | reports/macros.md |
| `make test` wall time on 2 cores | ci-time | <= 30 min | not measured | reports/ci.md; issues 13, 15 |
