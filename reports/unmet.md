# Figures not yet met

Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against
reports/goals.md. A figure enters when its measured value misses its goal and leaves when it
is met; `make release` refuses while this list holds a row.

| figure | id | goal | measured | where measured |
|---|---|---|---|---|
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-default-tt | <= 2.0 ratio | 3.00 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-661ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-823ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-ss-1025ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-435ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-542ps | <= 2.0 ratio | 2.5 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, 225 fF | kit-ratio-225f-tt-675ps | <= 2.0 ratio | 3.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-478ps | <= 1.0 ratio | 1.44 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-596ps | <= 1.0 ratio | 1.13 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-742ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-925ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1152ps | <= 1.0 ratio | 1.3 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-ss-1435ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-313ps | <= 1.0 ratio | 1.37 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-390ps | <= 1.0 ratio | 1.14 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-485ps | <= 1.0 ratio | 1.31 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-605ps | <= 1.0 ratio | 1.4 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-753ps | <= 1.0 ratio | 2.0 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-1000f-tt-938ps | <= 1.0 ratio | 1.83 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-default-tt | <= 1.0 ratio | 2.15 | reports/macros.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-582ps | <= 1.0 ratio | 2.09 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-725ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-903ps | <= 1.0 ratio | 1.03 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1125ps | <= 1.0 ratio | 1.22 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1402ps | <= 1.0 ratio | 1.05 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-ss-1747ps | <= 1.0 ratio | 1.6 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-399ps | <= 1.0 ratio | 1.07 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-497ps | <= 1.0 ratio | 1.07 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-771ps | <= 1.0 ratio | 1.32 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-3000f-tt-1196ps | <= 1.0 ratio | 1.6 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-729ps | <= 1.0 ratio | 1.29 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-908ps | <= 1.0 ratio | 1.13 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-1756ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-ss-2188ps | <= 1.0 ratio | 1.09 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-474ps | <= 1.0 ratio | 1.26 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-591ps | <= 1.0 ratio | 1.07 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1142ps | <= 1.0 ratio | 1.02 | reports/sizing.md |
| our macro's area over the kit's smallest solution that meets the same delay, loads >= 1 pF | kit-ratio-10000f-tt-1423ps | <= 1.0 ratio | 1.06 | reports/sizing.md |
| model (8) area against the macro's LEF bounding box, per macro | model-area-ut_buf_225f | \|x\| <= 10 % | -28.8 | reports/macros.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-5 | \|x\| <= 10 % | -11.4 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-6 | \|x\| <= 10 % | -14.2 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-7 | \|x\| <= 10 % | -16.5 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-8 | \|x\| <= 10 % | -18.5 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-ss-9 | \|x\| <= 10 % | -19.9 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-5 | \|x\| <= 10 % | -12.4 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-6 | \|x\| <= 10 % | -15.2 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-7 | \|x\| <= 10 % | -17.6 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-8 | \|x\| <= 10 % | -19.4 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-225f-tt-9 | \|x\| <= 10 % | -20.8 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-1000f-tt-9 | \|x\| <= 10 % | -10.2 | reports/sizing.md |
| model (3) delay against extracted ngspice, per macro and corner | model-delay-sz-3000f-tt-16 | \|x\| <= 10 % | -10.6 | reports/sizing.md |
