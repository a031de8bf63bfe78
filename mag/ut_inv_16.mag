magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438863
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 1824 818
<< nwell >>
rect 0 412 1824 818
rect 0 -62 1824 62
<< nmos >>
rect 134 186 160 334
rect 236 186 262 334
rect 338 186 364 334
rect 440 186 466 334
rect 542 186 568 334
rect 644 186 670 334
rect 746 186 772 334
rect 848 186 874 334
rect 950 186 976 334
rect 1052 186 1078 334
rect 1154 186 1180 334
rect 1256 186 1282 334
rect 1358 186 1384 334
rect 1460 186 1486 334
rect 1562 186 1588 334
rect 1664 186 1690 334
<< pmos >>
rect 134 474 160 698
rect 236 474 262 698
rect 338 474 364 698
rect 440 474 466 698
rect 542 474 568 698
rect 644 474 670 698
rect 746 474 772 698
rect 848 474 874 698
rect 950 474 976 698
rect 1052 474 1078 698
rect 1154 474 1180 698
rect 1256 474 1282 698
rect 1358 474 1384 698
rect 1460 474 1486 698
rect 1562 474 1588 698
rect 1664 474 1690 698
<< ndiff >>
rect 66 300 134 334
rect 66 200 80 300
rect 112 200 134 300
rect 66 186 134 200
rect 160 300 236 334
rect 160 200 182 300
rect 214 200 236 300
rect 160 186 236 200
rect 262 300 338 334
rect 262 200 284 300
rect 316 200 338 300
rect 262 186 338 200
rect 364 300 440 334
rect 364 200 386 300
rect 418 200 440 300
rect 364 186 440 200
rect 466 300 542 334
rect 466 200 488 300
rect 520 200 542 300
rect 466 186 542 200
rect 568 300 644 334
rect 568 200 590 300
rect 622 200 644 300
rect 568 186 644 200
rect 670 300 746 334
rect 670 200 692 300
rect 724 200 746 300
rect 670 186 746 200
rect 772 300 848 334
rect 772 200 794 300
rect 826 200 848 300
rect 772 186 848 200
rect 874 300 950 334
rect 874 200 896 300
rect 928 200 950 300
rect 874 186 950 200
rect 976 300 1052 334
rect 976 200 998 300
rect 1030 200 1052 300
rect 976 186 1052 200
rect 1078 300 1154 334
rect 1078 200 1100 300
rect 1132 200 1154 300
rect 1078 186 1154 200
rect 1180 300 1256 334
rect 1180 200 1202 300
rect 1234 200 1256 300
rect 1180 186 1256 200
rect 1282 300 1358 334
rect 1282 200 1304 300
rect 1336 200 1358 300
rect 1282 186 1358 200
rect 1384 300 1460 334
rect 1384 200 1406 300
rect 1438 200 1460 300
rect 1384 186 1460 200
rect 1486 300 1562 334
rect 1486 200 1508 300
rect 1540 200 1562 300
rect 1486 186 1562 200
rect 1588 300 1664 334
rect 1588 200 1610 300
rect 1642 200 1664 300
rect 1588 186 1664 200
rect 1690 300 1758 334
rect 1690 200 1712 300
rect 1744 200 1758 300
rect 1690 186 1758 200
<< pdiff >>
rect 66 664 134 698
rect 66 488 80 664
rect 112 488 134 664
rect 66 474 134 488
rect 160 664 236 698
rect 160 488 182 664
rect 214 488 236 664
rect 160 474 236 488
rect 262 664 338 698
rect 262 488 284 664
rect 316 488 338 664
rect 262 474 338 488
rect 364 664 440 698
rect 364 488 386 664
rect 418 488 440 664
rect 364 474 440 488
rect 466 664 542 698
rect 466 488 488 664
rect 520 488 542 664
rect 466 474 542 488
rect 568 664 644 698
rect 568 488 590 664
rect 622 488 644 664
rect 568 474 644 488
rect 670 664 746 698
rect 670 488 692 664
rect 724 488 746 664
rect 670 474 746 488
rect 772 664 848 698
rect 772 488 794 664
rect 826 488 848 664
rect 772 474 848 488
rect 874 664 950 698
rect 874 488 896 664
rect 928 488 950 664
rect 874 474 950 488
rect 976 664 1052 698
rect 976 488 998 664
rect 1030 488 1052 664
rect 976 474 1052 488
rect 1078 664 1154 698
rect 1078 488 1100 664
rect 1132 488 1154 664
rect 1078 474 1154 488
rect 1180 664 1256 698
rect 1180 488 1202 664
rect 1234 488 1256 664
rect 1180 474 1256 488
rect 1282 664 1358 698
rect 1282 488 1304 664
rect 1336 488 1358 664
rect 1282 474 1358 488
rect 1384 664 1460 698
rect 1384 488 1406 664
rect 1438 488 1460 664
rect 1384 474 1460 488
rect 1486 664 1562 698
rect 1486 488 1508 664
rect 1540 488 1562 664
rect 1486 474 1562 488
rect 1588 664 1664 698
rect 1588 488 1610 664
rect 1642 488 1664 664
rect 1588 474 1664 488
rect 1690 664 1758 698
rect 1690 488 1712 664
rect 1744 488 1758 664
rect 1690 474 1758 488
<< ndiffc >>
rect 80 200 112 300
rect 182 200 214 300
rect 284 200 316 300
rect 386 200 418 300
rect 488 200 520 300
rect 590 200 622 300
rect 692 200 724 300
rect 794 200 826 300
rect 896 200 928 300
rect 998 200 1030 300
rect 1100 200 1132 300
rect 1202 200 1234 300
rect 1304 200 1336 300
rect 1406 200 1438 300
rect 1508 200 1540 300
rect 1610 200 1642 300
rect 1712 200 1744 300
<< pdiffc >>
rect 80 488 112 664
rect 182 488 214 664
rect 284 488 316 664
rect 386 488 418 664
rect 488 488 520 664
rect 590 488 622 664
rect 692 488 724 664
rect 794 488 826 664
rect 896 488 928 664
rect 998 488 1030 664
rect 1100 488 1132 664
rect 1202 488 1234 664
rect 1304 488 1336 664
rect 1406 488 1438 664
rect 1508 488 1540 664
rect 1610 488 1642 664
rect 1712 488 1744 664
<< poly >>
rect 134 698 160 734
rect 236 698 262 734
rect 338 698 364 734
rect 440 698 466 734
rect 542 698 568 734
rect 644 698 670 734
rect 746 698 772 734
rect 848 698 874 734
rect 950 698 976 734
rect 1052 698 1078 734
rect 1154 698 1180 734
rect 1256 698 1282 734
rect 1358 698 1384 734
rect 1460 698 1486 734
rect 1562 698 1588 734
rect 1664 698 1690 734
rect 134 418 160 474
rect 236 418 262 474
rect 338 418 364 474
rect 440 418 466 474
rect 542 418 568 474
rect 644 418 670 474
rect 746 418 772 474
rect 848 418 874 474
rect 950 418 976 474
rect 1052 418 1078 474
rect 1154 418 1180 474
rect 1256 418 1282 474
rect 1358 418 1384 474
rect 1460 418 1486 474
rect 1562 418 1588 474
rect 1664 418 1690 474
rect 66 404 1758 418
rect 66 372 80 404
rect 112 372 284 404
rect 316 372 488 404
rect 520 372 692 404
rect 724 372 896 404
rect 928 372 1100 404
rect 1132 372 1304 404
rect 1336 372 1508 404
rect 1540 372 1712 404
rect 1744 372 1758 404
rect 66 358 1758 372
rect 134 334 160 358
rect 236 334 262 358
rect 338 334 364 358
rect 440 334 466 358
rect 542 334 568 358
rect 644 334 670 358
rect 746 334 772 358
rect 848 334 874 358
rect 950 334 976 358
rect 1052 334 1078 358
rect 1154 334 1180 358
rect 1256 334 1282 358
rect 1358 334 1384 358
rect 1460 334 1486 358
rect 1562 334 1588 358
rect 1664 334 1690 358
rect 134 150 160 186
rect 236 150 262 186
rect 338 150 364 186
rect 440 150 466 186
rect 542 150 568 186
rect 644 150 670 186
rect 746 150 772 186
rect 848 150 874 186
rect 950 150 976 186
rect 1052 150 1078 186
rect 1154 150 1180 186
rect 1256 150 1282 186
rect 1358 150 1384 186
rect 1460 150 1486 186
rect 1562 150 1588 186
rect 1664 150 1690 186
<< polycont >>
rect 80 372 112 404
rect 284 372 316 404
rect 488 372 520 404
rect 692 372 724 404
rect 896 372 928 404
rect 1100 372 1132 404
rect 1304 372 1336 404
rect 1508 372 1540 404
rect 1712 372 1744 404
<< metal1 >>
rect 0 712 1824 800
rect 80 664 112 712
rect 80 478 112 488
rect 177 664 219 674
rect 177 488 182 664
rect 214 488 219 664
rect 66 408 126 418
rect 66 368 76 408
rect 116 368 126 408
rect 66 358 126 368
rect 80 300 112 310
rect 80 44 112 200
rect 177 300 219 488
rect 284 664 316 712
rect 284 478 316 488
rect 381 664 423 674
rect 381 488 386 664
rect 418 488 423 664
rect 270 404 330 418
rect 270 372 284 404
rect 316 372 330 404
rect 270 358 330 372
rect 177 200 182 300
rect 214 200 219 300
rect 177 140 219 200
rect 177 100 178 140
rect 218 100 219 140
rect 177 90 219 100
rect 284 300 316 310
rect 284 44 316 200
rect 381 300 423 488
rect 488 664 520 712
rect 488 478 520 488
rect 585 664 627 674
rect 585 488 590 664
rect 622 488 627 664
rect 474 404 534 418
rect 474 372 488 404
rect 520 372 534 404
rect 474 358 534 372
rect 381 200 386 300
rect 418 200 423 300
rect 381 140 423 200
rect 381 100 382 140
rect 422 100 423 140
rect 381 90 423 100
rect 488 300 520 310
rect 488 44 520 200
rect 585 300 627 488
rect 692 664 724 712
rect 692 478 724 488
rect 789 664 831 674
rect 789 488 794 664
rect 826 488 831 664
rect 678 404 738 418
rect 678 372 692 404
rect 724 372 738 404
rect 678 358 738 372
rect 585 200 590 300
rect 622 200 627 300
rect 585 140 627 200
rect 585 100 586 140
rect 626 100 627 140
rect 585 90 627 100
rect 692 300 724 310
rect 692 44 724 200
rect 789 300 831 488
rect 896 664 928 712
rect 896 478 928 488
rect 993 664 1035 674
rect 993 488 998 664
rect 1030 488 1035 664
rect 882 404 942 418
rect 882 372 896 404
rect 928 372 942 404
rect 882 358 942 372
rect 789 200 794 300
rect 826 200 831 300
rect 789 140 831 200
rect 789 100 790 140
rect 830 100 831 140
rect 789 90 831 100
rect 896 300 928 310
rect 896 44 928 200
rect 993 300 1035 488
rect 1100 664 1132 712
rect 1100 478 1132 488
rect 1197 664 1239 674
rect 1197 488 1202 664
rect 1234 488 1239 664
rect 1086 404 1146 418
rect 1086 372 1100 404
rect 1132 372 1146 404
rect 1086 358 1146 372
rect 993 200 998 300
rect 1030 200 1035 300
rect 993 140 1035 200
rect 993 100 994 140
rect 1034 100 1035 140
rect 993 90 1035 100
rect 1100 300 1132 310
rect 1100 44 1132 200
rect 1197 300 1239 488
rect 1304 664 1336 712
rect 1304 478 1336 488
rect 1401 664 1443 674
rect 1401 488 1406 664
rect 1438 488 1443 664
rect 1290 404 1350 418
rect 1290 372 1304 404
rect 1336 372 1350 404
rect 1290 358 1350 372
rect 1197 200 1202 300
rect 1234 200 1239 300
rect 1197 140 1239 200
rect 1197 100 1198 140
rect 1238 100 1239 140
rect 1197 90 1239 100
rect 1304 300 1336 310
rect 1304 44 1336 200
rect 1401 300 1443 488
rect 1508 664 1540 712
rect 1508 478 1540 488
rect 1605 664 1647 674
rect 1605 488 1610 664
rect 1642 488 1647 664
rect 1494 404 1554 418
rect 1494 372 1508 404
rect 1540 372 1554 404
rect 1494 358 1554 372
rect 1401 200 1406 300
rect 1438 200 1443 300
rect 1401 140 1443 200
rect 1401 100 1402 140
rect 1442 100 1443 140
rect 1401 90 1443 100
rect 1508 300 1540 310
rect 1508 44 1540 200
rect 1605 300 1647 488
rect 1712 664 1744 712
rect 1712 478 1744 488
rect 1698 404 1758 418
rect 1698 372 1712 404
rect 1744 372 1758 404
rect 1698 358 1758 372
rect 1605 200 1610 300
rect 1642 200 1647 300
rect 1605 140 1647 200
rect 1605 100 1606 140
rect 1646 100 1647 140
rect 1605 90 1647 100
rect 1712 300 1744 310
rect 1712 44 1744 200
rect 0 -44 1824 44
<< via1 >>
rect 76 404 116 408
rect 76 372 80 404
rect 80 372 112 404
rect 112 372 116 404
rect 76 368 116 372
rect 178 100 218 140
rect 382 100 422 140
rect 586 100 626 140
rect 790 100 830 140
rect 994 100 1034 140
rect 1198 100 1238 140
rect 1402 100 1442 140
rect 1606 100 1646 140
<< metal2 >>
rect 72 408 120 417
rect 72 368 76 408
rect 116 368 120 408
rect 72 150 120 368
rect 24 90 120 150
rect 169 140 1800 150
rect 169 100 178 140
rect 218 100 382 140
rect 422 100 586 140
rect 626 100 790 140
rect 830 100 994 140
rect 1034 100 1198 140
rect 1238 100 1402 140
rect 1442 100 1606 140
rect 1646 100 1800 140
rect 169 90 1800 100
<< metal3 >>
rect 0 716 1824 796
<< labels >>
rlabel metal1 0 712 1824 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1824 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 1824 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 120 150 0 A
port 4 nsew signal input
rlabel metal2 169 90 1800 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1824 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
