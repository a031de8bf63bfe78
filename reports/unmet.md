# Figures not yet met

Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against
reports/goals.md. A figure enters when its measured value misses its goal and leaves when it
is met; `make release` refuses while this list holds a row.

| figure | id | goal | measured | where measured |
|---|---|---|---|---|
| `make test` wall time on 2 cores | ci-time | <= 30 min | 64.6 | reports/ci.md (make test on 2 cores, 2026-12-17) |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-default-tt | <= 2.0 ratio | 3.00 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-749ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-933ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-1162ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-506ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-631ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-786ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-538ps | <= 1.0 ratio | 1.23 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-670ps | <= 1.0 ratio | 1.25 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-835ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1040ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1295ps | <= 1.0 ratio | 2.17 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1614ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-361ps | <= 1.0 ratio | 1.16 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-449ps | <= 1.0 ratio | 1.2 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-560ps | <= 1.0 ratio | 1.7 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-697ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-869ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-1082ps | <= 1.0 ratio | 1.83 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-default-tt | <= 1.0 ratio | 1.87 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-645ps | <= 1.0 ratio | 1.78 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-803ps | <= 1.0 ratio | 1.1 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1001ps | <= 1.0 ratio | 1.06 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1247ps | <= 1.0 ratio | 1.17 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1553ps | <= 1.0 ratio | 1.05 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1935ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-429ps | <= 1.0 ratio | 1.76 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-534ps | <= 1.0 ratio | 1.13 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-666ps | <= 1.0 ratio | 1.06 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-829ps | <= 1.0 ratio | 1.17 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-1287ps | <= 1.0 ratio | 1.6 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-768ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-956ps | <= 1.0 ratio | 1.24 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-1191ps | <= 1.0 ratio | 1.07 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-1849ps | <= 1.0 ratio | 1.05 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-2303ps | <= 1.0 ratio | 1.21 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-508ps | <= 1.0 ratio | 1.95 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-633ps | <= 1.0 ratio | 1.24 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-789ps | <= 1.0 ratio | 1.03 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1224ps | <= 1.0 ratio | 1.12 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1525ps | <= 1.0 ratio | 1.09 | reports/sizing.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_225f | \|x\| <= 10 % | -29.0 | reports/macros.md |
