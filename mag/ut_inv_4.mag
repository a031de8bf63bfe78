magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438860
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 576 818
<< nwell >>
rect 0 412 576 818
rect 0 -62 576 62
<< nmos >>
rect 122 186 148 334
rect 224 186 250 334
rect 326 186 352 334
rect 428 186 454 334
<< pmos >>
rect 122 474 148 698
rect 224 474 250 698
rect 326 474 352 698
rect 428 474 454 698
<< ndiff >>
rect 54 300 122 334
rect 54 200 68 300
rect 100 200 122 300
rect 54 186 122 200
rect 148 300 224 334
rect 148 200 170 300
rect 202 200 224 300
rect 148 186 224 200
rect 250 300 326 334
rect 250 200 272 300
rect 304 200 326 300
rect 250 186 326 200
rect 352 300 428 334
rect 352 200 374 300
rect 406 200 428 300
rect 352 186 428 200
rect 454 300 522 334
rect 454 200 476 300
rect 508 200 522 300
rect 454 186 522 200
<< pdiff >>
rect 54 664 122 698
rect 54 488 68 664
rect 100 488 122 664
rect 54 474 122 488
rect 148 664 224 698
rect 148 488 170 664
rect 202 488 224 664
rect 148 474 224 488
rect 250 664 326 698
rect 250 488 272 664
rect 304 488 326 664
rect 250 474 326 488
rect 352 664 428 698
rect 352 488 374 664
rect 406 488 428 664
rect 352 474 428 488
rect 454 664 522 698
rect 454 488 476 664
rect 508 488 522 664
rect 454 474 522 488
<< ndiffc >>
rect 68 200 100 300
rect 170 200 202 300
rect 272 200 304 300
rect 374 200 406 300
rect 476 200 508 300
<< pdiffc >>
rect 68 488 100 664
rect 170 488 202 664
rect 272 488 304 664
rect 374 488 406 664
rect 476 488 508 664
<< poly >>
rect 122 698 148 734
rect 224 698 250 734
rect 326 698 352 734
rect 428 698 454 734
rect 122 418 148 474
rect 224 418 250 474
rect 326 418 352 474
rect 428 418 454 474
rect 54 404 522 418
rect 54 372 68 404
rect 100 372 272 404
rect 304 372 476 404
rect 508 372 522 404
rect 54 358 522 372
rect 122 334 148 358
rect 224 334 250 358
rect 326 334 352 358
rect 428 334 454 358
rect 122 150 148 186
rect 224 150 250 186
rect 326 150 352 186
rect 428 150 454 186
<< polycont >>
rect 68 372 100 404
rect 272 372 304 404
rect 476 372 508 404
<< metal1 >>
rect 0 712 576 800
rect 68 664 100 712
rect 68 478 100 488
rect 165 664 207 674
rect 165 488 170 664
rect 202 488 207 664
rect 54 408 114 418
rect 54 368 64 408
rect 104 368 114 408
rect 54 358 114 368
rect 68 300 100 310
rect 68 44 100 200
rect 165 300 207 488
rect 272 664 304 712
rect 272 478 304 488
rect 369 664 411 674
rect 369 488 374 664
rect 406 488 411 664
rect 258 404 318 418
rect 258 372 272 404
rect 304 372 318 404
rect 258 358 318 372
rect 165 200 170 300
rect 202 200 207 300
rect 165 140 207 200
rect 165 100 166 140
rect 206 100 207 140
rect 165 90 207 100
rect 272 300 304 310
rect 272 44 304 200
rect 369 300 411 488
rect 476 664 508 712
rect 476 478 508 488
rect 462 404 522 418
rect 462 372 476 404
rect 508 372 522 404
rect 462 358 522 372
rect 369 200 374 300
rect 406 200 411 300
rect 369 140 411 200
rect 369 100 370 140
rect 410 100 411 140
rect 369 90 411 100
rect 476 300 508 310
rect 476 44 508 200
rect 0 -44 576 44
<< via1 >>
rect 64 404 104 408
rect 64 372 68 404
rect 68 372 100 404
rect 100 372 104 404
rect 64 368 104 372
rect 166 100 206 140
rect 370 100 410 140
<< metal2 >>
rect 60 408 108 417
rect 60 368 64 408
rect 104 368 108 408
rect 60 150 108 368
rect 24 90 108 150
rect 157 140 552 150
rect 157 100 166 140
rect 206 100 370 140
rect 410 100 552 140
rect 157 90 552 100
<< metal3 >>
rect 0 716 576 796
<< labels >>
rlabel metal1 0 712 576 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 576 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 576 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 108 150 0 A
port 4 nsew signal input
rlabel metal2 157 90 552 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 576 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
