magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438860
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 768 818
<< nwell >>
rect 0 412 768 818
rect 0 -62 768 62
<< nmos >>
rect 116 186 142 334
rect 218 186 244 334
rect 320 186 346 334
rect 422 186 448 334
rect 524 186 550 334
rect 626 186 652 334
<< pmos >>
rect 116 474 142 698
rect 218 474 244 698
rect 320 474 346 698
rect 422 474 448 698
rect 524 474 550 698
rect 626 474 652 698
<< ndiff >>
rect 48 300 116 334
rect 48 200 62 300
rect 94 200 116 300
rect 48 186 116 200
rect 142 300 218 334
rect 142 200 164 300
rect 196 200 218 300
rect 142 186 218 200
rect 244 300 320 334
rect 244 200 266 300
rect 298 200 320 300
rect 244 186 320 200
rect 346 300 422 334
rect 346 200 368 300
rect 400 200 422 300
rect 346 186 422 200
rect 448 300 524 334
rect 448 200 470 300
rect 502 200 524 300
rect 448 186 524 200
rect 550 300 626 334
rect 550 200 572 300
rect 604 200 626 300
rect 550 186 626 200
rect 652 300 720 334
rect 652 200 674 300
rect 706 200 720 300
rect 652 186 720 200
<< pdiff >>
rect 48 664 116 698
rect 48 488 62 664
rect 94 488 116 664
rect 48 474 116 488
rect 142 664 218 698
rect 142 488 164 664
rect 196 488 218 664
rect 142 474 218 488
rect 244 664 320 698
rect 244 488 266 664
rect 298 488 320 664
rect 244 474 320 488
rect 346 664 422 698
rect 346 488 368 664
rect 400 488 422 664
rect 346 474 422 488
rect 448 664 524 698
rect 448 488 470 664
rect 502 488 524 664
rect 448 474 524 488
rect 550 664 626 698
rect 550 488 572 664
rect 604 488 626 664
rect 550 474 626 488
rect 652 664 720 698
rect 652 488 674 664
rect 706 488 720 664
rect 652 474 720 488
<< ndiffc >>
rect 62 200 94 300
rect 164 200 196 300
rect 266 200 298 300
rect 368 200 400 300
rect 470 200 502 300
rect 572 200 604 300
rect 674 200 706 300
<< pdiffc >>
rect 62 488 94 664
rect 164 488 196 664
rect 266 488 298 664
rect 368 488 400 664
rect 470 488 502 664
rect 572 488 604 664
rect 674 488 706 664
<< poly >>
rect 116 698 142 734
rect 218 698 244 734
rect 320 698 346 734
rect 422 698 448 734
rect 524 698 550 734
rect 626 698 652 734
rect 116 418 142 474
rect 218 418 244 474
rect 320 418 346 474
rect 422 418 448 474
rect 524 418 550 474
rect 626 418 652 474
rect 48 404 720 418
rect 48 372 62 404
rect 94 372 266 404
rect 298 372 470 404
rect 502 372 674 404
rect 706 372 720 404
rect 48 358 720 372
rect 116 334 142 358
rect 218 334 244 358
rect 320 334 346 358
rect 422 334 448 358
rect 524 334 550 358
rect 626 334 652 358
rect 116 150 142 186
rect 218 150 244 186
rect 320 150 346 186
rect 422 150 448 186
rect 524 150 550 186
rect 626 150 652 186
<< polycont >>
rect 62 372 94 404
rect 266 372 298 404
rect 470 372 502 404
rect 674 372 706 404
<< metal1 >>
rect 0 712 768 800
rect 62 664 94 712
rect 62 478 94 488
rect 159 664 201 674
rect 159 488 164 664
rect 196 488 201 664
rect 48 408 108 418
rect 48 368 58 408
rect 98 368 108 408
rect 48 358 108 368
rect 62 300 94 310
rect 62 44 94 200
rect 159 300 201 488
rect 266 664 298 712
rect 266 478 298 488
rect 363 664 405 674
rect 363 488 368 664
rect 400 488 405 664
rect 252 404 312 418
rect 252 372 266 404
rect 298 372 312 404
rect 252 358 312 372
rect 159 200 164 300
rect 196 200 201 300
rect 159 140 201 200
rect 159 100 160 140
rect 200 100 201 140
rect 159 90 201 100
rect 266 300 298 310
rect 266 44 298 200
rect 363 300 405 488
rect 470 664 502 712
rect 470 478 502 488
rect 567 664 609 674
rect 567 488 572 664
rect 604 488 609 664
rect 456 404 516 418
rect 456 372 470 404
rect 502 372 516 404
rect 456 358 516 372
rect 363 200 368 300
rect 400 200 405 300
rect 363 140 405 200
rect 363 100 364 140
rect 404 100 405 140
rect 363 90 405 100
rect 470 300 502 310
rect 470 44 502 200
rect 567 300 609 488
rect 674 664 706 712
rect 674 478 706 488
rect 660 404 720 418
rect 660 372 674 404
rect 706 372 720 404
rect 660 358 720 372
rect 567 200 572 300
rect 604 200 609 300
rect 567 140 609 200
rect 567 100 568 140
rect 608 100 609 140
rect 567 90 609 100
rect 674 300 706 310
rect 674 44 706 200
rect 0 -44 768 44
<< via1 >>
rect 58 404 98 408
rect 58 372 62 404
rect 62 372 94 404
rect 94 372 98 404
rect 58 368 98 372
rect 160 100 200 140
rect 364 100 404 140
rect 568 100 608 140
<< metal2 >>
rect 54 408 102 417
rect 54 368 58 408
rect 98 368 102 408
rect 54 150 102 368
rect 24 90 102 150
rect 151 140 744 150
rect 151 100 160 140
rect 200 100 364 140
rect 404 100 568 140
rect 608 100 744 140
rect 151 90 744 100
<< metal3 >>
rect 0 716 768 796
<< labels >>
rlabel metal1 0 712 768 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 768 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 102 150 0 A
port 4 nsew signal input
rlabel metal2 151 90 744 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
