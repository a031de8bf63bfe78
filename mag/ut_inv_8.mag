magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438861
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 960 818
<< nwell >>
rect 0 412 960 818
rect 0 -62 960 62
<< nmos >>
rect 110 186 136 334
rect 212 186 238 334
rect 314 186 340 334
rect 416 186 442 334
rect 518 186 544 334
rect 620 186 646 334
rect 722 186 748 334
rect 824 186 850 334
<< pmos >>
rect 110 474 136 698
rect 212 474 238 698
rect 314 474 340 698
rect 416 474 442 698
rect 518 474 544 698
rect 620 474 646 698
rect 722 474 748 698
rect 824 474 850 698
<< ndiff >>
rect 42 300 110 334
rect 42 200 56 300
rect 88 200 110 300
rect 42 186 110 200
rect 136 300 212 334
rect 136 200 158 300
rect 190 200 212 300
rect 136 186 212 200
rect 238 300 314 334
rect 238 200 260 300
rect 292 200 314 300
rect 238 186 314 200
rect 340 300 416 334
rect 340 200 362 300
rect 394 200 416 300
rect 340 186 416 200
rect 442 300 518 334
rect 442 200 464 300
rect 496 200 518 300
rect 442 186 518 200
rect 544 300 620 334
rect 544 200 566 300
rect 598 200 620 300
rect 544 186 620 200
rect 646 300 722 334
rect 646 200 668 300
rect 700 200 722 300
rect 646 186 722 200
rect 748 300 824 334
rect 748 200 770 300
rect 802 200 824 300
rect 748 186 824 200
rect 850 300 918 334
rect 850 200 872 300
rect 904 200 918 300
rect 850 186 918 200
<< pdiff >>
rect 42 664 110 698
rect 42 488 56 664
rect 88 488 110 664
rect 42 474 110 488
rect 136 664 212 698
rect 136 488 158 664
rect 190 488 212 664
rect 136 474 212 488
rect 238 664 314 698
rect 238 488 260 664
rect 292 488 314 664
rect 238 474 314 488
rect 340 664 416 698
rect 340 488 362 664
rect 394 488 416 664
rect 340 474 416 488
rect 442 664 518 698
rect 442 488 464 664
rect 496 488 518 664
rect 442 474 518 488
rect 544 664 620 698
rect 544 488 566 664
rect 598 488 620 664
rect 544 474 620 488
rect 646 664 722 698
rect 646 488 668 664
rect 700 488 722 664
rect 646 474 722 488
rect 748 664 824 698
rect 748 488 770 664
rect 802 488 824 664
rect 748 474 824 488
rect 850 664 918 698
rect 850 488 872 664
rect 904 488 918 664
rect 850 474 918 488
<< ndiffc >>
rect 56 200 88 300
rect 158 200 190 300
rect 260 200 292 300
rect 362 200 394 300
rect 464 200 496 300
rect 566 200 598 300
rect 668 200 700 300
rect 770 200 802 300
rect 872 200 904 300
<< pdiffc >>
rect 56 488 88 664
rect 158 488 190 664
rect 260 488 292 664
rect 362 488 394 664
rect 464 488 496 664
rect 566 488 598 664
rect 668 488 700 664
rect 770 488 802 664
rect 872 488 904 664
<< poly >>
rect 110 698 136 734
rect 212 698 238 734
rect 314 698 340 734
rect 416 698 442 734
rect 518 698 544 734
rect 620 698 646 734
rect 722 698 748 734
rect 824 698 850 734
rect 110 418 136 474
rect 212 418 238 474
rect 314 418 340 474
rect 416 418 442 474
rect 518 418 544 474
rect 620 418 646 474
rect 722 418 748 474
rect 824 418 850 474
rect 42 404 918 418
rect 42 372 56 404
rect 88 372 260 404
rect 292 372 464 404
rect 496 372 668 404
rect 700 372 872 404
rect 904 372 918 404
rect 42 358 918 372
rect 110 334 136 358
rect 212 334 238 358
rect 314 334 340 358
rect 416 334 442 358
rect 518 334 544 358
rect 620 334 646 358
rect 722 334 748 358
rect 824 334 850 358
rect 110 150 136 186
rect 212 150 238 186
rect 314 150 340 186
rect 416 150 442 186
rect 518 150 544 186
rect 620 150 646 186
rect 722 150 748 186
rect 824 150 850 186
<< polycont >>
rect 56 372 88 404
rect 260 372 292 404
rect 464 372 496 404
rect 668 372 700 404
rect 872 372 904 404
<< metal1 >>
rect 0 712 960 800
rect 56 664 88 712
rect 56 478 88 488
rect 153 664 195 674
rect 153 488 158 664
rect 190 488 195 664
rect 42 408 102 418
rect 42 368 52 408
rect 92 368 102 408
rect 42 358 102 368
rect 56 300 88 310
rect 56 44 88 200
rect 153 300 195 488
rect 260 664 292 712
rect 260 478 292 488
rect 357 664 399 674
rect 357 488 362 664
rect 394 488 399 664
rect 246 404 306 418
rect 246 372 260 404
rect 292 372 306 404
rect 246 358 306 372
rect 153 200 158 300
rect 190 200 195 300
rect 153 140 195 200
rect 153 100 154 140
rect 194 100 195 140
rect 153 90 195 100
rect 260 300 292 310
rect 260 44 292 200
rect 357 300 399 488
rect 464 664 496 712
rect 464 478 496 488
rect 561 664 603 674
rect 561 488 566 664
rect 598 488 603 664
rect 450 404 510 418
rect 450 372 464 404
rect 496 372 510 404
rect 450 358 510 372
rect 357 200 362 300
rect 394 200 399 300
rect 357 140 399 200
rect 357 100 358 140
rect 398 100 399 140
rect 357 90 399 100
rect 464 300 496 310
rect 464 44 496 200
rect 561 300 603 488
rect 668 664 700 712
rect 668 478 700 488
rect 765 664 807 674
rect 765 488 770 664
rect 802 488 807 664
rect 654 404 714 418
rect 654 372 668 404
rect 700 372 714 404
rect 654 358 714 372
rect 561 200 566 300
rect 598 200 603 300
rect 561 140 603 200
rect 561 100 562 140
rect 602 100 603 140
rect 561 90 603 100
rect 668 300 700 310
rect 668 44 700 200
rect 765 300 807 488
rect 872 664 904 712
rect 872 478 904 488
rect 858 404 918 418
rect 858 372 872 404
rect 904 372 918 404
rect 858 358 918 372
rect 765 200 770 300
rect 802 200 807 300
rect 765 140 807 200
rect 765 100 766 140
rect 806 100 807 140
rect 765 90 807 100
rect 872 300 904 310
rect 872 44 904 200
rect 0 -44 960 44
<< via1 >>
rect 52 404 92 408
rect 52 372 56 404
rect 56 372 88 404
rect 88 372 92 404
rect 52 368 92 372
rect 154 100 194 140
rect 358 100 398 140
rect 562 100 602 140
rect 766 100 806 140
<< metal2 >>
rect 48 408 96 417
rect 48 368 52 408
rect 92 368 96 408
rect 48 150 96 368
rect 24 90 96 150
rect 145 140 936 150
rect 145 100 154 140
rect 194 100 358 140
rect 398 100 562 140
rect 602 100 766 140
rect 806 100 936 140
rect 145 90 936 100
<< metal3 >>
rect 0 716 960 796
<< labels >>
rlabel metal1 0 712 960 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 960 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 96 150 0 A
port 4 nsew signal input
rlabel metal2 145 90 936 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
