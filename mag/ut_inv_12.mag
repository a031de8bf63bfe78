magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438862
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 1344 818
<< nwell >>
rect 0 412 1344 818
rect 0 -62 1344 62
<< nmos >>
rect 98 186 124 334
rect 200 186 226 334
rect 302 186 328 334
rect 404 186 430 334
rect 506 186 532 334
rect 608 186 634 334
rect 710 186 736 334
rect 812 186 838 334
rect 914 186 940 334
rect 1016 186 1042 334
rect 1118 186 1144 334
rect 1220 186 1246 334
<< pmos >>
rect 98 474 124 698
rect 200 474 226 698
rect 302 474 328 698
rect 404 474 430 698
rect 506 474 532 698
rect 608 474 634 698
rect 710 474 736 698
rect 812 474 838 698
rect 914 474 940 698
rect 1016 474 1042 698
rect 1118 474 1144 698
rect 1220 474 1246 698
<< ndiff >>
rect 30 300 98 334
rect 30 200 44 300
rect 76 200 98 300
rect 30 186 98 200
rect 124 300 200 334
rect 124 200 146 300
rect 178 200 200 300
rect 124 186 200 200
rect 226 300 302 334
rect 226 200 248 300
rect 280 200 302 300
rect 226 186 302 200
rect 328 300 404 334
rect 328 200 350 300
rect 382 200 404 300
rect 328 186 404 200
rect 430 300 506 334
rect 430 200 452 300
rect 484 200 506 300
rect 430 186 506 200
rect 532 300 608 334
rect 532 200 554 300
rect 586 200 608 300
rect 532 186 608 200
rect 634 300 710 334
rect 634 200 656 300
rect 688 200 710 300
rect 634 186 710 200
rect 736 300 812 334
rect 736 200 758 300
rect 790 200 812 300
rect 736 186 812 200
rect 838 300 914 334
rect 838 200 860 300
rect 892 200 914 300
rect 838 186 914 200
rect 940 300 1016 334
rect 940 200 962 300
rect 994 200 1016 300
rect 940 186 1016 200
rect 1042 300 1118 334
rect 1042 200 1064 300
rect 1096 200 1118 300
rect 1042 186 1118 200
rect 1144 300 1220 334
rect 1144 200 1166 300
rect 1198 200 1220 300
rect 1144 186 1220 200
rect 1246 300 1314 334
rect 1246 200 1268 300
rect 1300 200 1314 300
rect 1246 186 1314 200
<< pdiff >>
rect 30 664 98 698
rect 30 488 44 664
rect 76 488 98 664
rect 30 474 98 488
rect 124 664 200 698
rect 124 488 146 664
rect 178 488 200 664
rect 124 474 200 488
rect 226 664 302 698
rect 226 488 248 664
rect 280 488 302 664
rect 226 474 302 488
rect 328 664 404 698
rect 328 488 350 664
rect 382 488 404 664
rect 328 474 404 488
rect 430 664 506 698
rect 430 488 452 664
rect 484 488 506 664
rect 430 474 506 488
rect 532 664 608 698
rect 532 488 554 664
rect 586 488 608 664
rect 532 474 608 488
rect 634 664 710 698
rect 634 488 656 664
rect 688 488 710 664
rect 634 474 710 488
rect 736 664 812 698
rect 736 488 758 664
rect 790 488 812 664
rect 736 474 812 488
rect 838 664 914 698
rect 838 488 860 664
rect 892 488 914 664
rect 838 474 914 488
rect 940 664 1016 698
rect 940 488 962 664
rect 994 488 1016 664
rect 940 474 1016 488
rect 1042 664 1118 698
rect 1042 488 1064 664
rect 1096 488 1118 664
rect 1042 474 1118 488
rect 1144 664 1220 698
rect 1144 488 1166 664
rect 1198 488 1220 664
rect 1144 474 1220 488
rect 1246 664 1314 698
rect 1246 488 1268 664
rect 1300 488 1314 664
rect 1246 474 1314 488
<< ndiffc >>
rect 44 200 76 300
rect 146 200 178 300
rect 248 200 280 300
rect 350 200 382 300
rect 452 200 484 300
rect 554 200 586 300
rect 656 200 688 300
rect 758 200 790 300
rect 860 200 892 300
rect 962 200 994 300
rect 1064 200 1096 300
rect 1166 200 1198 300
rect 1268 200 1300 300
<< pdiffc >>
rect 44 488 76 664
rect 146 488 178 664
rect 248 488 280 664
rect 350 488 382 664
rect 452 488 484 664
rect 554 488 586 664
rect 656 488 688 664
rect 758 488 790 664
rect 860 488 892 664
rect 962 488 994 664
rect 1064 488 1096 664
rect 1166 488 1198 664
rect 1268 488 1300 664
<< poly >>
rect 98 698 124 734
rect 200 698 226 734
rect 302 698 328 734
rect 404 698 430 734
rect 506 698 532 734
rect 608 698 634 734
rect 710 698 736 734
rect 812 698 838 734
rect 914 698 940 734
rect 1016 698 1042 734
rect 1118 698 1144 734
rect 1220 698 1246 734
rect 98 418 124 474
rect 200 418 226 474
rect 302 418 328 474
rect 404 418 430 474
rect 506 418 532 474
rect 608 418 634 474
rect 710 418 736 474
rect 812 418 838 474
rect 914 418 940 474
rect 1016 418 1042 474
rect 1118 418 1144 474
rect 1220 418 1246 474
rect 30 404 1314 418
rect 30 372 44 404
rect 76 372 248 404
rect 280 372 452 404
rect 484 372 656 404
rect 688 372 860 404
rect 892 372 1064 404
rect 1096 372 1268 404
rect 1300 372 1314 404
rect 30 358 1314 372
rect 98 334 124 358
rect 200 334 226 358
rect 302 334 328 358
rect 404 334 430 358
rect 506 334 532 358
rect 608 334 634 358
rect 710 334 736 358
rect 812 334 838 358
rect 914 334 940 358
rect 1016 334 1042 358
rect 1118 334 1144 358
rect 1220 334 1246 358
rect 98 150 124 186
rect 200 150 226 186
rect 302 150 328 186
rect 404 150 430 186
rect 506 150 532 186
rect 608 150 634 186
rect 710 150 736 186
rect 812 150 838 186
rect 914 150 940 186
rect 1016 150 1042 186
rect 1118 150 1144 186
rect 1220 150 1246 186
<< polycont >>
rect 44 372 76 404
rect 248 372 280 404
rect 452 372 484 404
rect 656 372 688 404
rect 860 372 892 404
rect 1064 372 1096 404
rect 1268 372 1300 404
<< metal1 >>
rect 0 712 1344 800
rect 44 664 76 712
rect 44 478 76 488
rect 141 664 183 674
rect 141 488 146 664
rect 178 488 183 664
rect 30 408 90 418
rect 30 368 40 408
rect 80 368 90 408
rect 30 358 90 368
rect 44 300 76 310
rect 44 44 76 200
rect 141 300 183 488
rect 248 664 280 712
rect 248 478 280 488
rect 345 664 387 674
rect 345 488 350 664
rect 382 488 387 664
rect 234 404 294 418
rect 234 372 248 404
rect 280 372 294 404
rect 234 358 294 372
rect 141 200 146 300
rect 178 200 183 300
rect 141 140 183 200
rect 141 100 142 140
rect 182 100 183 140
rect 141 90 183 100
rect 248 300 280 310
rect 248 44 280 200
rect 345 300 387 488
rect 452 664 484 712
rect 452 478 484 488
rect 549 664 591 674
rect 549 488 554 664
rect 586 488 591 664
rect 438 404 498 418
rect 438 372 452 404
rect 484 372 498 404
rect 438 358 498 372
rect 345 200 350 300
rect 382 200 387 300
rect 345 140 387 200
rect 345 100 346 140
rect 386 100 387 140
rect 345 90 387 100
rect 452 300 484 310
rect 452 44 484 200
rect 549 300 591 488
rect 656 664 688 712
rect 656 478 688 488
rect 753 664 795 674
rect 753 488 758 664
rect 790 488 795 664
rect 642 404 702 418
rect 642 372 656 404
rect 688 372 702 404
rect 642 358 702 372
rect 549 200 554 300
rect 586 200 591 300
rect 549 140 591 200
rect 549 100 550 140
rect 590 100 591 140
rect 549 90 591 100
rect 656 300 688 310
rect 656 44 688 200
rect 753 300 795 488
rect 860 664 892 712
rect 860 478 892 488
rect 957 664 999 674
rect 957 488 962 664
rect 994 488 999 664
rect 846 404 906 418
rect 846 372 860 404
rect 892 372 906 404
rect 846 358 906 372
rect 753 200 758 300
rect 790 200 795 300
rect 753 140 795 200
rect 753 100 754 140
rect 794 100 795 140
rect 753 90 795 100
rect 860 300 892 310
rect 860 44 892 200
rect 957 300 999 488
rect 1064 664 1096 712
rect 1064 478 1096 488
rect 1161 664 1203 674
rect 1161 488 1166 664
rect 1198 488 1203 664
rect 1050 404 1110 418
rect 1050 372 1064 404
rect 1096 372 1110 404
rect 1050 358 1110 372
rect 957 200 962 300
rect 994 200 999 300
rect 957 140 999 200
rect 957 100 958 140
rect 998 100 999 140
rect 957 90 999 100
rect 1064 300 1096 310
rect 1064 44 1096 200
rect 1161 300 1203 488
rect 1268 664 1300 712
rect 1268 478 1300 488
rect 1254 404 1314 418
rect 1254 372 1268 404
rect 1300 372 1314 404
rect 1254 358 1314 372
rect 1161 200 1166 300
rect 1198 200 1203 300
rect 1161 140 1203 200
rect 1161 100 1162 140
rect 1202 100 1203 140
rect 1161 90 1203 100
rect 1268 300 1300 310
rect 1268 44 1300 200
rect 0 -44 1344 44
<< via1 >>
rect 40 404 80 408
rect 40 372 44 404
rect 44 372 76 404
rect 76 372 80 404
rect 40 368 80 372
rect 142 100 182 140
rect 346 100 386 140
rect 550 100 590 140
rect 754 100 794 140
rect 958 100 998 140
rect 1162 100 1202 140
<< metal2 >>
rect 36 408 84 417
rect 36 368 40 408
rect 80 368 84 408
rect 36 150 84 368
rect 24 90 84 150
rect 133 140 1320 150
rect 133 100 142 140
rect 182 100 346 140
rect 386 100 550 140
rect 590 100 754 140
rect 794 100 958 140
rect 998 100 1162 140
rect 1202 100 1320 140
rect 133 90 1320 100
<< metal3 >>
rect 0 716 1344 796
<< labels >>
rlabel metal1 0 712 1344 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1344 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 1344 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 84 150 0 A
port 4 nsew signal input
rlabel metal2 133 90 1320 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
