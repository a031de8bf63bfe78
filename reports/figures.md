# Measured figures

Every figure the last `make test` measured, against its goal in reports/goals.md.
The unmet ones are listed again in reports/unmet.md.

| id | figure | goal | measured | met | where measured |
|---|---|---|---|---|---|
| kit-ratio-225f-tt | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 3.00 | no | reports/macros.md |
| kit-ratio-3000f-tt | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 0.96 | yes | reports/macros.md |
| macro-area-ut_buf_3p | ut_buf_3p's area (LEF SIZE) | <= 200 um^2 | 188.7 | yes | reports/macros.md |
| macro-area-ut_buf_225f | ut_buf_225f's area (LEF SIZE) | <= 40 um^2 | 32.7 | yes | reports/macros.md |
| model-area-ut_buf_3p | model (8) area against the macro's LEF bounding box, per macro | \|x\| <= 10 % | -8.0 | yes | reports/macros.md |
| model-area-ut_buf_225f | model (8) area against the macro's LEF bounding box, per macro | \|x\| <= 10 % | -32.9 | no | reports/macros.md |
| model-delay-ut_buf_3p-ss | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +48.2 | no | reports/macros.md |
| model-delay-ut_buf_3p-tt | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +44.8 | no | reports/macros.md |
| model-delay-ut_buf_225f-ss | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +52.5 | no | reports/macros.md |
| model-delay-ut_buf_225f-tt | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +46.6 | no | reports/macros.md |
| wire-cap-a-ut_inv_16 | ut_inv_16's input-net wiring capacitance per finger (Magic R+C, as the kit's cells) | <= 0.35 fF | 0.277 | yes | reports/library.md |
| ci-time | `make test` wall time on 2 cores | <= 30 min | not measured | no | reports/ci.md; issues 13, 15 |
