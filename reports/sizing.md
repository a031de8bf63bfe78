# Sizing: the smallest buffer that meets a delay spec, against the kit

Written by `make sizing-report` (scripts/sizing_report.tcl; tcl/sizer.tcl, tcl/kitsol.tcl, tcl/bench.tcl).
For each load and corner, six specs from the tightest one a built macro meets to three times it.

- The bench: a kit `sg13g2_inv_1`, read from the kit's GDS and extracted by our Magic R+C flow, fed by a
  100 ps edge (20-80 %, OpenSTA's `set_input_transition 0.1`), drives the solution; the solution drives C_L.
  Both sides keep their supply nets' resistance (VDD, VSS and VBN in our macros, VDD and VSS in the kit's cells).
- The spec is on the path, the driver's input at 50 % to the load at 50 %, on the worst edge of the load (the
  larger of rise and fall, as OpenSTA reports the path); the edge column says which one sets it. A solution
  meets T when the bench gives at most T (1 - 1.0 %), the guard of params/sizer_band.par, and,
  for ours, when it keeps within its own limits: Y's transition on the bench within max_transition
  (2.5074 ns) and C_L within max_capacitance.
- Ours: the sizer's candidates (N = 1..6, stage 1 of any size, even tapers rounded down or up, and smaller
  tapers). Every candidate whose calibrated model delay is within the model's band of the spec is built,
  extracted and simulated in order of the tiler's plan area until one meets; "built before" lists those,
  each smaller than the answer and missing the spec or breaking a limit (named). Probes: the smallest candidates just outside the band (model
  up to 5 points above it) that are smaller than the answer, built to show they miss.
- The kit's: every kit inverter or buffer alone, every two in series, and chains of kit inverters (2 to 4
  stages) sized for the load, extracted the same way; cheapest first, those whose estimate from the kit's
  own Liberty is more than 5 % over the spec skipped.
- Areas: ours the tiler's plan (the LEF SIZE), the kit's its Liberty areas. model: the calibrated path
  delay on the worst edge against ngspice.

## C_L = 225 fF

| corner | spec [ps] | ours: stages | N | area [um^2] | path rise / fall [ps] | edge | model [ps] | energy [pJ] | built before (stages: area, path) | probes (stages: area, path) | kit's smallest | kit area [um^2] | kit path [ps] | ours / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 261.92 | 2/8 | 2 | 36.3 | 258 / 252 | rise | 251 | 0.206 | 2/7: 34.5, 263 | 6: 25.4, 293; 7: 27.2, 300 | buf_8 | 23.6 | 248 | 1.54 |
| tt | 326.28 | 4 | 1 | 21.8 | 296 / 287 | rise | 289 | 0.171 | 3: 20.0, 328 | - | inv_4 | 10.9 | 292 | 2.0 |
| tt | 406.46 | 3 | 1 | 20.0 | 328 / 303 | rise | 322 | 0.169 | - | 2: 18.1, 412 | inv_4 | 10.9 | 292 | 1.83 |
| tt | 506.34 | 2 | 1 | 18.1 | 412 / 361 | rise | 408 | 0.167 | - | - | inv_2 | 7.3 | 407 | 2.5 |
| tt | 630.76 | 2 | 1 | 18.1 | 412 / 361 | rise | 408 | 0.167 | - | - | inv_2 | 7.3 | 407 | 2.5 |
| tt | 785.75 | 1 | 1 | 16.3 | 707 / 586 | rise | 703 | 0.165 | - | - | inv_1 | 5.4 | 700 | 3.0 |
| ss | 387.47 | 2/9 | 2 | 38.1 | 383 / 380 | rise | 379 | 0.170 | 2/7: 34.5, 394; 2/8: 36.3, 387; 3/7: 36.3, 404; 3/8: 38.1, 393 | 5: 23.6, 425; 6: 25.4, 430 | buf_8 | 23.6 | 367 | 1.62 |
| ss | 482.68 | 4 | 1 | 21.8 | 442 / 433 | rise | 428 | 0.138 | - | 3: 20.0, 495 | inv_4 | 10.9 | 436 | 2.0 |
| ss | 601.28 | 3 | 1 | 20.0 | 495 / 468 | rise | 484 | 0.137 | - | 2: 18.1, 628 | inv_4 | 10.9 | 436 | 1.83 |
| ss | 749.04 | 2 | 1 | 18.1 | 628 / 571 | rise | 621 | 0.135 | - | - | inv_2 | 7.3 | 619 | 2.5 |
| ss | 933.10 | 2 | 1 | 18.1 | 628 / 571 | rise | 621 | 0.135 | - | - | inv_2 | 7.3 | 619 | 2.5 |
| ss | 1162.39 | 1 | 1 | 16.3 | 1090 / 948 | rise | 1086 | 0.133 | - | - | inv_1 | 5.4 | 1081 | 3.0 |

## C_L = 1.00 pF

| corner | spec [ps] | ours: stages | N | area [um^2] | path rise / fall [ps] | edge | model [ps] | energy [pJ] | built before (stages: area, path) | probes (stages: area, path) | kit's smallest | kit area [um^2] | kit path [ps] | ours / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 360.69 | 3/9/25 | 3 | 90.7 | 357 / 350 | rise | 357 | 0.896 | 4/26: 74.4, 373; 2/7/25: 85.3, 358; 5/31: 85.3, 377 | 3/18: 58.1, 387; 3/19: 59.9, 383 | inv_2 / inv_4+inv_2 / inv_16+inv_8 | 78.0 | 347 | 1.16 |
| tt | 449.32 | 2/12 | 2 | 43.5 | 439 / 415 | rise | 433 | 0.786 | 2/11: 41.7, 454 | 2/10: 39.9, 472; 3/10: 41.7, 474 | inv_2 / inv_8+inv_4 | 36.3 | 429 | 1.2 |
| tt | 559.73 | 9 | 1 | 30.8 | 536 / 524 | rise | 519 | 0.740 | 8: 29.0, 559 | 7: 27.2, 592 | inv_8 | 18.1 | 554 | 1.7 |
| tt | 697.28 | 6 | 1 | 25.4 | 642 / 583 | rise | 632 | 0.733 | - | 5: 23.6, 716 | inv_8 | 18.1 | 554 | 1.4 |
| tt | 868.62 | 4 | 1 | 21.8 | 834 / 716 | rise | 830 | 0.728 | - | - | inv_4 | 10.9 | 830 | 2.0 |
| tt | 1082.06 | 3 | 1 | 20.0 | 1045 / 871 | rise | 1044 | 0.724 | - | - | inv_4 | 10.9 | 830 | 1.83 |
| ss | 537.90 | 2/8/30 | 3 | 96.2 | 529 / 520 | rise | 530 | 0.735 | 5/27: 78.0, 563; 5/29: 81.6, 561; 2/7/26: 87.1, 536; 5/32: 88.9, 559; 3/9/25: 90.7, 538; 6/32: 90.7, 572 | 4/19: 61.7, 582; 3/21: 63.5, 571 | inv_2 / inv_4+inv_2 / inv_16+inv_8 | 78.0 | 525 | 1.23 |
| ss | 670.08 | 2/13 | 2 | 45.4 | 652 / 632 | rise | 645 | 0.639 | 2/12: 43.5, 670 | 2/11: 41.7, 692; 3/11: 43.5, 689 | inv_2 / inv_8+inv_4 | 36.3 | 655 | 1.25 |
| ss | 834.74 | 9 | 1 | 30.8 | 812 / 801 | rise | 783 | 0.599 | 8: 29.0, 848 | - | buf_8 | 23.6 | 790 | 1.31 |
| ss | 1039.86 | 6 | 1 | 25.4 | 979 / 912 | rise | 961 | 0.594 | - | 5: 23.6, 1095 | inv_8 | 18.1 | 840 | 1.4 |
| ss | 1295.38 | 5 | 1 | 23.6 | 1095 / 999 | rise | 1082 | 0.592 | 4: 21.8, 1283 | - | inv_4 | 10.9 | 1277 | 2.17 |
| ss | 1613.69 | 4 | 1 | 21.8 | 1283 / 1144 | rise | 1274 | 0.589 | 3: 20.0, 1615 | - | inv_4 | 10.9 | 1277 | 2.0 |

## C_L = 3.00 pF

| corner | spec [ps] | ours: stages | N | area [um^2] | path rise / fall [ps] | edge | model [ps] | energy [pJ] | built before (stages: area, path) | probes (stages: area, path) | kit's smallest | kit area [um^2] | kit path [ps] | ours / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 429.06 | 2/7/27/99 | 4 | 315.7 | 422 / 410 | rise | 411 | 2.827 | 3/14/70: 190.5, 434; 4/18/77: 239.5, 428; 3/16/81: 239.5, 429; 5/20/83: 257.6, 435; 4/19/90: 264.9, 425; 2/7/23/79: 268.5, 429; 3/17/95: 272.2, 428; 6/23/88: 275.8, 446; 5/22/97: 290.3, 434; 3/9/28/87: 297.6, 428; 4/20/105: 297.6, 427; 3/18/110: 297.6, 430; 3/18/111: 301.2, 430; 3/19/110: 301.2, 432; 3/19/111: 304.8, 432; 6/25/103: 312.1, 445 | 3/12/51: 147.0, 454; 3/13/60: 168.7, 441 | inv_2+inv_1 / inv_8+inv_4 / inv_16+inv_16+inv_16+inv_16 | 179.6 | 418 | 1.76 |
| tt | 534.49 | 4/38 | 2 | 98.0 | 528 / 513 | rise | 514 | 2.360 | 4/33: 88.9, 545; 4/35: 92.5, 537; 5/34: 92.5, 544; 6/34: 94.3, 553; 7/34: 96.2, 563; 5/37: 98.0, 533 | 4/28: 78.0, 573; 3/31: 81.6, 561 | inv_2 / inv_4 / inv_16+inv_16 | 87.1 | 526 | 1.13 |
| tt | 665.83 | 3/21 | 2 | 63.5 | 645 / 588 | rise | 635 | 2.274 | 2/21: 61.7, 665 | 3/18: 58.1, 697; 2/20: 59.9, 678 | inv_2 / inv_16+inv_8 | 59.9 | 621 | 1.06 |
| tt | 829.44 | 2/15 | 2 | 49.0 | 784 / 705 | rise | 780 | 2.240 | 16: 45.4, 859 | 15: 41.7, 878; 2/13: 45.4, 856 | inv_2 / inv_16 | 41.7 | 745 | 1.17 |
| tt | 1033.26 | 11 | 1 | 34.5 | 1018 / 927 | rise | 997 | 2.182 | - | 10: 32.7, 1078 | inv_16 | 34.5 | 850 | 1.0 |
| tt | 1287.16 | 8 | 1 | 29.0 | 1254 / 1085 | rise | 1242 | 2.170 | - | - | inv_8 | 18.1 | 1249 | 1.6 |
| ss | 644.90 | 2/7/28/102 | 4 | 319.3 | 638 / 623 | rise | 622 | 2.289 | 4/16/68: 194.1, 653; 3/15/72: 196.0, 652; 5/19/73: 210.5, 662; 4/18/79: 243.1, 643; 3/16/84: 243.1, 647; 6/22/78: 254.0, 670; 5/21/85: 264.9, 651; 3/9/25/71: 264.9, 661; 4/19/92: 268.5, 640; 2/7/24/81: 272.2, 648; 3/17/98: 275.8, 645; 6/23/91: 283.0, 665; 5/22/99: 293.9, 649; 7/26/95: 301.2, 679; 3/9/29/90: 304.8, 642; 4/21/108: 304.8, 641; 3/18/114: 304.8, 648; 3/18/115: 308.4, 648; 3/19/114: 308.4, 651; 3/19/115: 312.1, 651; 6/25/106: 315.7, 663 | 3/13/53: 152.4, 682; 5/16/54: 168.7, 689 | inv_2+inv_1 / inv_8+inv_4 / inv_16+inv_16+inv_16+inv_16 | 179.6 | 634 | 1.78 |
| ss | 803.37 | 5/40 | 2 | 103.4 | 787 / 759 | rise | 759 | 1.916 | 5/35: 94.3, 812; 4/36: 94.3, 808; 6/35: 96.2, 822; 5/37: 98.0, 801; 7/35: 98.0, 835; 4/39: 99.8, 796; 6/38: 101.6, 804 | 4/29: 79.8, 858; 4/31: 83.5, 840 | inv_2 / inv_4+inv_2 / inv_16+inv_16 | 94.3 | 780 | 1.1 |
| ss | 1000.79 | 3/21 | 2 | 63.5 | 987 / 923 | rise | 974 | 1.839 | 3/20: 61.7, 1011 | 2/20: 59.9, 1044 | inv_2 / inv_16+inv_8 | 59.9 | 956 | 1.06 |
| ss | 1246.71 | 2/15 | 2 | 49.0 | 1209 / 1118 | rise | 1204 | 1.811 | - | 15: 41.7, 1346; 16: 45.4, 1317 | inv_2 / inv_16 | 41.7 | 1148 | 1.17 |
| ss | 1553.06 | 12 | 1 | 36.3 | 1490 / 1409 | rise | 1454 | 1.768 | 11: 34.5, 1564 | - | inv_16 | 34.5 | 1302 | 1.05 |
| ss | 1934.70 | 9 | 1 | 30.8 | 1777 / 1615 | rise | 1754 | 1.759 | 8: 29.0, 1933 | - | buf_8 | 23.6 | 1875 | 1.31 |

## C_L = 10.0 pF

| corner | spec [ps] | ours: stages | N | area [um^2] | path rise / fall [ps] | edge | model [ps] | energy [pJ] | built before (stages: area, path) | probes (stages: area, path) | kit's smallest | kit area [um^2] | kit path [ps] | ours / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 508.40 | 3/15/70/341 | 4 | 988.8 | 502 / 496 | rise | 487 | 9.302 | 3/12/52/215: 642.3, 521; 2/6/21/68/219: 707.6, 520; 2/10/49/245: 718.5, 518; 4/15/60/231: 725.8, 522; 5/18/67/244: 783.8, 530; 3/13/60/271: 798.3, 510; 3/9/27/80/237: 834.6, 508; 4/17/70/291: 878.2, 512; 2/11/57/308: 889.1, 511; 4/11/32/89/251: 892.7, 512; 2/7/24/85/298: 943.5, 508; 5/20/78/307: 970.7, 518 | 2/9/36/154: 468.1, 548; 3/12/44/171: 533.4, 535 | inv_2 / inv_8 / inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 508.0 | 497 | 1.95 |
| tt | 633.33 | 4/21/108 | 3 | 304.8 | 614 / 580 | rise | 599 | 7.863 | 4/19/93: 272.2, 641; 3/17/98: 275.8, 635; 5/22/100: 293.9, 630; 7/26/96: 301.2, 652 | 3/16/84: 243.1, 668; 5/21/86: 264.9, 664 | inv_4 / inv_8+inv_4 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 246.8 | 615 | 1.24 |
| tt | 788.95 | 2/11/63 | 3 | 168.7 | 770 / 698 | rise | 759 | 7.580 | 5/67: 156.0, 815; 6/68: 159.7, 807; 7/68: 165.1, 807; 8/67: 165.1, 817; 9/66: 165.1, 830 | 6/58: 139.7, 853; 7/58: 141.5, 856 | inv_2 / inv_4+inv_2 / inv_16+inv_16+inv_16+inv_16 | 163.3 | 753 | 1.03 |
| tt | 982.82 | 4/44 | 2 | 108.9 | 968 / 882 | rise | 950 | 7.426 | 5/42: 107.0, 990; 3/44: 107.0, 989 | 4/38: 98.0, 1047; 3/41: 101.6, 1021 | inv_4 / inv_16+inv_16+inv_16 | 114.3 | 910 | 0.95 |
| tt | 1224.33 | 5/31 | 2 | 85.3 | 1192 / 1023 | rise | 1171 | 7.347 | 3/30: 79.8, 1220; 4/30: 81.6, 1214 | 2/29: 76.2, 1283; 3/28: 76.2, 1276 | inv_2 / inv_16+inv_16 | 76.2 | 1194 | 1.12 |
| tt | 1525.19 | 2/23 | 2 | 65.3 | 1493 / 1307 | rise | 1491 | 7.281 | - | 2/21: 61.7, 1595; 3/21: 63.5, 1575 | inv_2 / inv_16+inv_8 | 59.9 | 1434 | 1.09 |
| ss | 767.67 | 3/15/72/352 | 4 | 1016.1 | 758 / 752 | rise | 736 | 7.532 | 3/13/53/222: 658.6, 779; 2/10/50/252: 725.8, 786; 4/16/61/238: 754.8, 779; 5/18/68/252: 798.3, 788; 3/14/62/279: 827.4, 765; 3/9/27/82/246: 856.4, 765; 6/21/75/264: 856.4, 802; 4/17/71/300: 892.7, 766; 4/11/32/92/260: 914.5, 769; 2/11/59/318: 914.5, 786; 5/14/37/100/272: 979.8, 782; 5/20/80/317: 997.9, 772; 2/7/25/87/308: 1007.0, 760 | 3/12/45/176: 544.3, 805; 6/35/202: 566.1, 833 | inv_2 / inv_8 / inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 508.0 | 758 | 2.0 |
| ss | 956.30 | 5/23/103 | 3 | 304.8 | 944 / 909 | rise | 921 | 6.342 | 4/20/95: 279.4, 966; 3/17/101: 283.0, 956; 6/24/94: 286.7, 983 | 4/18/82: 246.8, 1019; 3/16/87: 250.4, 1003 | inv_4 / inv_8+inv_4 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 246.8 | 942 | 1.24 |
| ss | 1191.30 | 2/11/65 | 3 | 174.2 | 1158 / 1081 | rise | 1147 | 6.138 | 6/69: 165.1, 1215; 7/69: 166.9, 1213; 8/68: 166.9, 1225; 9/67: 166.9, 1242; 5/74: 172.4, 1205 | 6/59: 141.5, 1285; 7/59: 143.3, 1287 | inv_2 / inv_4+inv_2 / inv_16+inv_16+inv_16+inv_16 | 163.3 | 1161 | 1.07 |
| ss | 1484.03 | 4/45 | 2 | 110.7 | 1467 / 1376 | rise | 1445 | 6.011 | 5/43: 108.9, 1492 | 3/42: 103.4, 1555; 5/40: 103.4, 1555 | inv_4 / inv_16+inv_16+inv_16 | 114.3 | 1398 | 0.97 |
| ss | 1848.70 | 4/31 | 2 | 83.5 | 1826 / 1647 | rise | 1805 | 5.938 | 3/31: 81.6, 1843 | 3/29: 78.0, 1925; 4/28: 78.0, 1959 | inv_4 / inv_16+inv_16 | 79.8 | 1769 | 1.05 |
| ss | 2302.99 | 3/26 | 2 | 72.6 | 2077 / 1870 | rise | 2067 | 5.906 | 3/23: 67.1, 2272 (breaks max_transition and max_capacitance); 2/25: 68.9, 2186 (breaks max_transition and max_capacitance); 3/24: 68.9, 2201 (breaks max_transition and max_capacitance); 4/24: 70.8, 2195 (breaks max_transition and max_capacitance); 5/23: 70.8, 2278 (breaks max_transition and max_capacitance) | 2/22: 63.5, 2390 (breaks max_transition); 2/23: 65.3, 2315 (breaks max_transition) | inv_2 / inv_16+inv_8 | 59.9 | 2224 | 1.21 |

## The fastest of each side

Ours: the answer to the tightest spec above (the fastest path a built macro meets); the kit's: the
fastest of its six candidates with the smallest Liberty estimates, on the same bench and edge.

| C_L | corner | ours: stages | area [um^2] | path [ps] | kit's fastest | kit area [um^2] | kit path [ps] |
|---|---|---|---|---|---|---|---|
| 225 fF | tt | 2/8 | 36.3 | 258 | inv_2+inv_1 / inv_8+inv_4 | 41.7 | 248 |
| 225 fF | ss | 2/9 | 38.1 | 383 | inv_2+inv_1 / inv_8+inv_4 | 41.7 | 369 |
| 1.00 pF | tt | 3/9/25 | 90.7 | 357 | inv_2 / inv_4+inv_2 / inv_16 / inv_16+inv_16+inv_16+inv_16 | 197.8 | 331 |
| 1.00 pF | ss | 2/8/30 | 96.2 | 529 | inv_4 / inv_16 / inv_16+inv_16+inv_16 | 148.8 | 506 |
| 3.00 pF | tt | 2/7/27/99 | 315.7 | 422 | inv_2+inv_1 / inv_8+inv_4 / inv_16+inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 558.8 | 393 |
| 3.00 pF | ss | 2/7/28/102 | 319.3 | 638 | inv_2+inv_1 / inv_8+inv_4 / inv_16+inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 558.8 | 594 |
| 10.0 pF | tt | 3/15/70/341 | 988.8 | 502 | inv_2+inv_1 / inv_16 / inv_16+inv_16+inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 736.6 | 477 |
| 10.0 pF | ss | 3/15/72/352 | 1016.1 | 758 | inv_2+inv_1 / inv_16 / inv_16+inv_16+inv_16+inv_16 / inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16+inv_16 | 736.6 | 724 |

## The model's band

The calibrated model's path delay on the worst edge against ngspice, over every macro built above
(answers, those built before them and the probes), and the mean of both edges against theirs (what
--edge mean judges): model over ngspice, less one. params/sizer_band.par holds the band the sizer uses;
it must cover what is measured here.

| corner | edge | macros | lowest | highest | params/sizer_band.par |
|---|---|---|---|---|---|
| tt | worst | 110 | -8.9 % | +0.3 % | -12.0 .. +1.0 % |
| tt | mean | 110 | -6.8 % | -0.2 % | -10.0 .. +2.0 % |
| ss | worst | 125 | -7.8 % | +0.3 % | -12.0 .. +1.0 % |
| ss | mean | 125 | -6.9 % | +0.1 % | -10.0 .. +2.0 % |

The band covers every error measured. No probe met its spec.
