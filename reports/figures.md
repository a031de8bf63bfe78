# Measured figures

Every figure the last `make test` measured, against its goal in reports/goals.md.
The unmet ones are listed again in reports/unmet.md.

| id | figure | goal | measured | met | where measured |
|---|---|---|---|---|---|
| ci-time | `make test` wall time on 2 cores | <= 30 min | 24.3 | yes | reports/ci.md (make test on 2 cores, 2026-12-16) |
| kit-ratio-225f-default-tt | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 3.00 | no | reports/macros.md |
| kit-ratio-225f-ss-342ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 1.77 | yes | reports/sizing.md |
| kit-ratio-225f-ss-427ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.0 | yes | reports/sizing.md |
| kit-ratio-225f-ss-531ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 1.83 | yes | reports/sizing.md |
| kit-ratio-225f-ss-662ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.5 | no | reports/sizing.md |
| kit-ratio-225f-ss-825ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.5 | no | reports/sizing.md |
| kit-ratio-225f-ss-1027ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 3.0 | no | reports/sizing.md |
| kit-ratio-225f-tt-225ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 1.77 | yes | reports/sizing.md |
| kit-ratio-225f-tt-281ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.0 | yes | reports/sizing.md |
| kit-ratio-225f-tt-350ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 1.83 | yes | reports/sizing.md |
| kit-ratio-225f-tt-436ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.5 | no | reports/sizing.md |
| kit-ratio-225f-tt-543ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 2.5 | no | reports/sizing.md |
| kit-ratio-225f-tt-676ps | our macro's area over the kit's smallest solution that meets the same delay, 225 fF | <= 2.0 ratio | 3.0 | no | reports/sizing.md |
| kit-ratio-1000f-ss-479ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.44 | no | reports/sizing.md |
| kit-ratio-1000f-ss-597ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.18 | no | reports/sizing.md |
| kit-ratio-1000f-ss-744ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.31 | no | reports/sizing.md |
| kit-ratio-1000f-ss-927ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.4 | no | reports/sizing.md |
| kit-ratio-1000f-ss-1155ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.3 | no | reports/sizing.md |
| kit-ratio-1000f-ss-1438ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 2.0 | no | reports/sizing.md |
| kit-ratio-1000f-tt-313ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.42 | no | reports/sizing.md |
| kit-ratio-1000f-tt-390ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.14 | no | reports/sizing.md |
| kit-ratio-1000f-tt-486ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.31 | no | reports/sizing.md |
| kit-ratio-1000f-tt-606ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.4 | no | reports/sizing.md |
| kit-ratio-1000f-tt-755ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 2.0 | no | reports/sizing.md |
| kit-ratio-1000f-tt-940ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.83 | no | reports/sizing.md |
| kit-ratio-3000f-default-tt | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 2.15 | no | reports/macros.md |
| kit-ratio-3000f-ss-584ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 2.03 | no | reports/sizing.md |
| kit-ratio-3000f-ss-727ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.02 | no | reports/sizing.md |
| kit-ratio-3000f-ss-906ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.03 | no | reports/sizing.md |
| kit-ratio-3000f-ss-1128ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.26 | no | reports/sizing.md |
| kit-ratio-3000f-ss-1405ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.05 | no | reports/sizing.md |
| kit-ratio-3000f-ss-1751ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.6 | no | reports/sizing.md |
| kit-ratio-3000f-tt-380ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.86 | no | reports/sizing.md |
| kit-ratio-3000f-tt-474ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.04 | no | reports/sizing.md |
| kit-ratio-3000f-tt-590ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.0 | yes | reports/sizing.md |
| kit-ratio-3000f-tt-735ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.17 | no | reports/sizing.md |
| kit-ratio-3000f-tt-916ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.0 | yes | reports/sizing.md |
| kit-ratio-3000f-tt-1141ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.6 | no | reports/sizing.md |
| kit-ratio-10000f-ss-731ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.3 | no | reports/sizing.md |
| kit-ratio-10000f-ss-911ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.13 | no | reports/sizing.md |
| kit-ratio-10000f-ss-1135ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 0.98 | yes | reports/sizing.md |
| kit-ratio-10000f-ss-1414ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 0.95 | yes | reports/sizing.md |
| kit-ratio-10000f-ss-1761ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.02 | no | reports/sizing.md |
| kit-ratio-10000f-ss-2194ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.09 | no | reports/sizing.md |
| kit-ratio-10000f-tt-476ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.26 | no | reports/sizing.md |
| kit-ratio-10000f-tt-592ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.07 | no | reports/sizing.md |
| kit-ratio-10000f-tt-738ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 0.95 | yes | reports/sizing.md |
| kit-ratio-10000f-tt-919ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 0.89 | yes | reports/sizing.md |
| kit-ratio-10000f-tt-1145ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.02 | no | reports/sizing.md |
| kit-ratio-10000f-tt-1427ps | our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | <= 1.0 ratio | 1.06 | no | reports/sizing.md |
| macro-area-ut_buf_3p | ut_buf_3p's area (LEF SIZE) | <= 200 um^2 | 186.9 | yes | reports/macros.md |
| macro-area-ut_buf_225f | ut_buf_225f's area (LEF SIZE) | <= 40 um^2 | 32.7 | yes | reports/macros.md |
| model-area-ut_buf_3p | model (8) area against the macro's LEF bounding box, per macro | \|x\| <= 10 % | 9.5 | yes | reports/macros.md |
| model-area-ut_buf_225f | model (8) area against the macro's LEF bounding box, per macro | \|x\| <= 10 % | -29.0 | no | reports/macros.md |
| model-delay-sz-225f-ss-1 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.3 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-2 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.3 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-2_6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.7 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-3 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.2 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-3_6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.2 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-3_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.2 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-4 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -8.3 | yes | reports/sizing.md |
| model-delay-sz-225f-ss-5 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -11.3 | no | reports/sizing.md |
| model-delay-sz-225f-ss-6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -14.1 | no | reports/sizing.md |
| model-delay-sz-225f-ss-7 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -16.4 | no | reports/sizing.md |
| model-delay-sz-225f-ss-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -18.4 | no | reports/sizing.md |
| model-delay-sz-225f-ss-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -19.8 | no | reports/sizing.md |
| model-delay-sz-225f-tt-1 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.8 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-2 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-2_5 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.0 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-3 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.1 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-3_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.3 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-4 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -9.2 | yes | reports/sizing.md |
| model-delay-sz-225f-tt-5 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -12.3 | no | reports/sizing.md |
| model-delay-sz-225f-tt-6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -15.1 | no | reports/sizing.md |
| model-delay-sz-225f-tt-7 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -17.5 | no | reports/sizing.md |
| model-delay-sz-225f-tt-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -19.3 | no | reports/sizing.md |
| model-delay-sz-225f-tt-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -20.7 | no | reports/sizing.md |
| model-delay-sz-1000f-ss-2_11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-2_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-2_13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.6 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3_11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.3 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.4 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3_13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-3_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_13_44 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.3 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-4_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-5 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.4 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-5_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-5_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.1 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-7 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -7.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-ss-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -8.7 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-2_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.4 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-2_11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.3 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-2_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.3 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3_11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.0 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.0 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-3_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.8 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.1 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4_10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.8 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4_13_43 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.3 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4_16 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.9 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-4_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.0 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-5 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.6 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-5_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-5_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.6 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-6 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.2 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-7 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.8 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -8.5 | yes | reports/sizing.md |
| model-delay-sz-1000f-tt-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -10.2 | no | reports/sizing.md |
| model-delay-sz-3000f-ss-2_11_63 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-2_13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-2_14 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-2_15 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-2_16 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-2_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_13_53 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_14 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_14_62 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-3_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_13_45_153 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.7 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_14_50 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_15_58 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_27 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_29 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-4_31 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-5_16_54 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-5_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-5_27 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-5_30 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-6_19_57 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-6_28 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.5 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-6_38 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.1 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-7_28 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.0 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-15 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -7.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-ss-16 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -8.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-2_11_61 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-2_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-2_13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-2_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.5 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-2_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_12 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_12_51 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.7 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_13_60 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_14 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.5 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_17 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-3_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_13_45_148 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_14_48 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.8 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_15_57 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_16 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_26 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-4_28 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-5_16_52 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-5_25 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-5_27 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-5_37 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.6 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-6_18_55 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-6_25 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.1 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-6_27 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-6_34 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.0 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-7 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-8 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-9 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.2 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-10 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-11 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.3 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-13 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -7.4 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-14 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -8.5 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-15 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -9.5 | yes | reports/sizing.md |
| model-delay-sz-3000f-tt-16 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -10.5 | no | reports/sizing.md |
| model-delay-sz-10000f-ss-2_12_76 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-2_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-2_22 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-2_23 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-2_29 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_13_53_222 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_15_74 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.3 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.3 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_26 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_29 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_31 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-3_39 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_17_70 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_20_95 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_25_151 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_26 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.3 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_28 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_36 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_38 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-4_56 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_15_43_126 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_19_76 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_25 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_26_140 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_34 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_43 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-5_54 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_25 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_28_127 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_30_149 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_35 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_51 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-6_55 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-7_23_72 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-7_31_134 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-7_35 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-7_51 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-7_55 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-8_33_140 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-8_34 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-8_50 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-8_63 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-8_93 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-ss-10_89 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-1_22 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_8_31_122 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_12_74 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_20 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_27 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-2_29 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_12_52_215 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_15_72 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_21 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_24 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_26 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_35 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-3_38 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.0 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_17_68 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_19 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -0.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_22_126 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_24 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_24_147 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_26 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.3 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_28 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_35 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-4_51 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_18 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.1 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_19_73 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_21_86 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_25 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -1.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_26_136 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_33 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_36 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_39 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-5_49 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.9 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_20_67 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_27_124 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.6 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_29_144 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.0 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_34 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -2.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_46 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_50 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.7 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-6_63 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-7_22_70 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.8 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-7_30_130 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -6.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-7_34 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -3.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-7_46 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.2 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-7_50 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.4 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-8_46 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -4.5 | yes | reports/sizing.md |
| model-delay-sz-10000f-tt-8_84 | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | -5.6 | yes | reports/sizing.md |
| model-delay-ut_buf_3p-ss | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +1.4 | yes | reports/macros.md |
| model-delay-ut_buf_3p-tt | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.8 | yes | reports/macros.md |
| model-delay-ut_buf_225f-ss | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.5 | yes | reports/macros.md |
| model-delay-ut_buf_225f-tt | model (3) delay against extracted ngspice, per macro and corner | \|x\| <= 10 % | +0.4 | yes | reports/macros.md |
| wire-cap-a-ut_inv_16 | ut_inv_16's input-net wiring capacitance per finger (Magic R+C, as the kit's cells) | <= 0.35 fF | 0.277 | yes | reports/library.md |
