# The sizer on a routed net: block ut_spine

`tests/cases/ut_spine`: a kit flop and a kit `sg13g2_inv_1` drive `ut_spine_buf`, a noninverting macro of
the sizer's; its output net `y` goes to 44 kit `sg13g2_inv_16`, each driving an output port, the ports in
eleven groups along three edges of the 240 um die, so the placer spreads the loads over the core.
OpenROAD-flow-scripts routes the block three times: with the sizer's answer for the lumped guess
(lumped), with its answer on the routed net of that first block's SPEF (routed), both with the macro
towards the core's south-west, and with the routed answer at the core's centre (centre). OpenSTA reads the kit's and the macro's Liberty at tt and ss and the
flow's SPEF (OpenRCX's one corner, at every PVT corner); the path is the driver's input (the bench's
100 ps edge, set on u_drv/A) to the farthest load at 50 %. Written by `make test` (`make spine-block`).

## The sizer's answers

- lumped: smallest that meets 1.20 ns at ss: stages 2/10, 39.9 um^2, path 1.16 ns on the worst edge, Y rising (rise 1.16 ns, fall 1.05 ns; model 1.15 ns)
- routed: smallest that meets 1.20 ns at ss: stages 3/18, 58.1 um^2, path 1.08 ns on the worst edge, Y rising (rise 1.08 ns, fall 1.02 ns; model 1.17 ns)
  - load net y of 6_final.spef: 44 load pins, wire 2.08 kOhm 74.8 fF, pins 1.81 pF, judged at the latest pin; 1.88 pF in all at ss
  - the wire alone (an ideal step at Y) takes 388 ps to ld[6].u:A, 32 % of 1.20 ns
  - judged at ld[6].u:A (Y rising) and ld[6].u:A (Y falling); the macro's own arc A to Y: rise 430 ps, fall 410 ps

## OpenSTA at the farthest load, against T

| block (the sizer's answer) | corner | edge at the load | farthest load | path (ps) | macro arc A to Y (ps) | transition at the load (ps) |
|---|---|---|---|---|---|---|
| lumped | tt | rise | ld[6].u/A | 1140.1 | 467.8 | 1456.8 |
| lumped | tt | fall | ld[6].u/A | 1046.8 | 373.7 | 1338.8 |
| lumped | ss | rise | ld[6].u/A | 1491.4 | 831.6 | 1740.5 |
| lumped | ss | fall | ld[6].u/A | 1365.8 | 707.5 | 1550.9 |
| routed | tt | rise | ld[10].u/A | 937.7 | 289.1 | 1176.3 |
| routed | tt | fall | ld[10].u/A | 907.7 | 276.6 | 1123.5 |
| routed | ss | rise | ld[10].u/A | 1155.7 | 494.1 | 1269.5 |
| routed | ss | fall | ld[10].u/A | 1111.7 | 464.7 | 1187.6 |

## The closed loop: make macro-verify on the routed block

net y of 6_final.spef: 44 load pins, wire 2.18 kOhm 75.3 fF, pins 1.81 pF, judged at the latest pin. The bench: a kit sg13g2_inv_1 fed by a 100 ps edge (20-80 %) drives ut_spine_buf (its Magic R+C
extraction), whose Y drives the net's every R and C from 6_final.spef (the one RC corner of OpenRCX,
at every PVT corner) and the load pins' input capacitances from the kit's Liberty at the corner.
T = 1200.0 ps (the macro's spec, ut_spine_buf.spec); judged at tt, ss; the path
is the driver's input at 50 % to the judged pin at 50 % (the driver's delay from the kit's Liberty).

| corner | edge of Y | pin | path (ps) | driver (ps) | macro arc A to Y (ps) | wire alone (ps) | slack to T (ps) | pin transition (ps) | judged |
|---|---|---|---|---|---|---|---|---|---|
| tt | rise | ld[10].u:A | 862.9 | 87.9 | 256.8 | 399.6 | +337.1 | 899.6 | yes |
| tt | fall | ld[10].u:A | 805.5 | 82.8 | 245.9 | 399.6 | +394.5 | 786.5 | yes |
| ss | rise | ld[10].u:A | 1085.1 | 116.6 | 447.9 | 378.3 | +114.9 | 1022.5 | yes |
| ss | fall | ld[10].u:A | 1023.1 | 111.2 | 426.3 | 378.3 | +176.9 | 873.1 | yes |

Verdict: T met at tt, ss.

## The macro at its net's centre

| macro placed | corner | wire alone to the farthest load (ps) | wire R (Ohm), C (fF) | OpenSTA worst path (ps) | T (ps) |
|---|---|---|---|---|---|
| towards the south-west | tt | 399.6 (ld[10].u:A) | 2175, 75.3 | 937.7 | 1200.0 |
| towards the south-west | ss | 378.3 (ld[10].u:A) | 2175, 75.3 | 1155.7 | 1200.0 |
| at the core's centre | tt | 151.6 (ld[23].u:A) | 2101, 73.9 | 712.0 | 1200.0 |
| at the core's centre | ss | 143.5 (ld[23].u:A) | 2101, 73.9 | 985.0 | 1200.0 |

A larger buffer instead, on the bench at ss: the model's fastest candidate 3/10/31/101 (344.7 um^2) towards the south-west gives 925.5 ps; the answer 3/18 (58.1 um^2) at the centre gives 896.6 ps.

## Checks

| check | result |
|---|---|
| band | PASS spine-band: 3 candidates built on the routed net at ss, the model +8.4 .. +8.5 % off ngspice, within the net band -2 .. +12 % (0.2 s) |
| load | PASS load.test: 16 tests (3.1 s) |
| sdc | PASS spine-sdc: the spine block's SDC, spec and corner-to-RC pairs are the README's (11 rows) (0.0 s) |
| spread | PASS spine-block: a kit flop and inv_1 drive ut_spine_buf; net y reaches 44 kit cells over 186 um (0.3 s) |
| sta | PASS spine-sta: routed answer meets T = 1200.0 ps at tt (937.7 ps) and ss (1155.7 ps) in OpenSTA; the lumped answer gives 1140.1 / 1491.4 ps (2.0 s) |
| verify | PASS spine-verify: macro-verify meets T on the routed net at tt and ss; OpenSTA's path at most +12.684 % of it (stated -3 .. +15 %), its arc within +12.586 % (stated 15 %) (0.9 s) |
| pi | PASS spine-pi: the sizer's Pi bench gives the macro's arc within -6.407 % of OpenSTA on the routed net at tt and ss (tolerance 8 %) (20.6 s) |
| centre | PASS spine-centre: at the net's centre the wire alone drops from 378.3 to 143.5 ps and OpenSTA's path from 1155.7 to 985.0 ps at ss; the answer there (896.6 ps on the bench) beats the fastest candidate where it was (3/10/31/101, 925.5 ps) (44.0 s) |
| drc | PASS drc ut_spine: 0 violations (148.9 s) |
| lvs | PASS lvs-klayout ut_spine: match (24.8 s) |
| pgrid | PASS pgrid-spine: VDD, VSS and VBN each one connected grid; VBN on 1 macros and the block pin (2.1 s) |
| spine-r10 | PASS damage spine-r10: one segment of y (the largest R x C behind it, 43.8 Ohm) x10: macro-verify's verdict at ss turns from met to missed (8.3 s) |
| spine-pin | PASS damage spine-pin: a pin not on net y is one clear error (sizer and macro-verify, no file); a pin on it is taken (2.2 s) |
| spine-wire | PASS damage spine-wire: T 0.1 % below the wire alone (378.3 ps to ld[10].u:A over 1 - 9 %) refused by the wire's rule; 0.1 % above, not (0.7 s) |
| spine-sdc | PASS damage spine-sdc: a README period 0.1 ns off and an SDC derate the README does not state are each caught (the true files pass) (0.1 s) |
| spine-gates | PASS damage spine-gates: macro-verify's path and arc tolerances and the Pi bench's, 2 % under their measured differences, fail and 2 % over pass; T 0.1 % under OpenSTA's routed path fails, 0.1 % over passes (5.8 s) |

lumped: Flow run time (ORFS's own total): 101 s, peak memory 590 MB.

routed: Flow run time (ORFS's own total): 107 s, peak memory 589 MB.

centre: Flow run time (ORFS's own total): 101 s, peak memory 590 MB.
