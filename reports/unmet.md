# Figures not yet met

Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against
reports/goals.md. A figure enters when its measured value misses its goal and leaves when it
is met; `make release` refuses while this list holds a row.

| figure | id | goal | measured | where measured |
|---|---|---|---|---|
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-default-tt | <= 2.0 ratio | 3.00 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-662ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-825ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-1027ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-436ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-543ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-676ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-479ps | <= 1.0 ratio | 1.44 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-597ps | <= 1.0 ratio | 1.18 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-744ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-927ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1155ps | <= 1.0 ratio | 1.3 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1438ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-313ps | <= 1.0 ratio | 1.42 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-390ps | <= 1.0 ratio | 1.14 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-486ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-606ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-755ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-940ps | <= 1.0 ratio | 1.83 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-default-tt | <= 1.0 ratio | 2.15 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-584ps | <= 1.0 ratio | 2.03 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-727ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-906ps | <= 1.0 ratio | 1.03 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1128ps | <= 1.0 ratio | 1.26 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1405ps | <= 1.0 ratio | 1.05 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1751ps | <= 1.0 ratio | 1.6 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-380ps | <= 1.0 ratio | 1.86 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-474ps | <= 1.0 ratio | 1.04 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-735ps | <= 1.0 ratio | 1.17 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-1141ps | <= 1.0 ratio | 1.6 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-731ps | <= 1.0 ratio | 1.3 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-911ps | <= 1.0 ratio | 1.13 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-1761ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-2194ps | <= 1.0 ratio | 1.09 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-476ps | <= 1.0 ratio | 1.26 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-592ps | <= 1.0 ratio | 1.07 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1145ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1427ps | <= 1.0 ratio | 1.06 | reports/sizing.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_225f | \|x\| <= 10 % | -29.0 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-5 | \|x\| <= 10 % | -11.3 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-6 | \|x\| <= 10 % | -14.1 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-7 | \|x\| <= 10 % | -16.4 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-8 | \|x\| <= 10 % | -18.4 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-9 | \|x\| <= 10 % | -19.8 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-5 | \|x\| <= 10 % | -12.3 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-6 | \|x\| <= 10 % | -15.1 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-7 | \|x\| <= 10 % | -17.5 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-8 | \|x\| <= 10 % | -19.3 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-9 | \|x\| <= 10 % | -20.7 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-1000f-tt-9 | \|x\| <= 10 % | -10.2 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-3000f-tt-16 | \|x\| <= 10 % | -10.5 | reports/sizing.md |
