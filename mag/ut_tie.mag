magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438868
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 384 818
<< nwell >>
rect 0 412 384 818
rect 0 -62 384 62
<< nmos >>
rect 128 186 154 334
rect 230 186 256 334
<< pmos >>
rect 128 474 154 698
<< ndiff >>
rect 60 300 128 334
rect 60 200 74 300
rect 106 200 128 300
rect 60 186 128 200
rect 154 300 230 334
rect 154 200 176 300
rect 208 200 230 300
rect 154 186 230 200
rect 256 300 324 334
rect 256 200 278 300
rect 310 200 324 300
rect 256 186 324 200
<< pdiff >>
rect 60 664 128 698
rect 60 488 74 664
rect 106 488 128 664
rect 60 474 128 488
rect 154 664 222 698
rect 154 488 176 664
rect 208 488 222 664
rect 154 474 222 488
<< ndiffc >>
rect 74 200 106 300
rect 176 200 208 300
rect 278 200 310 300
<< pdiffc >>
rect 74 488 106 664
rect 176 488 208 664
<< poly >>
rect 128 698 154 734
rect 128 418 154 474
rect 60 404 154 418
rect 60 372 74 404
rect 106 372 154 404
rect 60 358 154 372
rect 128 334 154 358
rect 230 404 324 418
rect 230 372 278 404
rect 310 372 324 404
rect 230 358 324 372
rect 230 334 256 358
rect 128 150 154 186
rect 230 150 256 186
<< polycont >>
rect 74 372 106 404
rect 278 372 310 404
<< metal1 >>
rect 0 712 384 800
rect 69 664 111 674
rect 69 528 74 664
rect 106 528 111 664
rect 69 488 70 528
rect 110 488 111 528
rect 69 478 111 488
rect 176 664 208 712
rect 176 478 208 488
rect 60 404 120 418
rect 60 372 74 404
rect 106 372 120 404
rect 60 358 120 372
rect 162 408 324 418
rect 162 368 172 408
rect 212 404 324 408
rect 212 372 278 404
rect 310 372 324 404
rect 212 368 324 372
rect 162 358 324 368
rect 74 300 106 358
rect 74 190 106 200
rect 176 300 208 310
rect 176 44 208 200
rect 273 300 315 310
rect 273 200 278 300
rect 310 200 315 300
rect 273 190 315 200
rect 0 -44 384 44
<< via1 >>
rect 70 488 74 528
rect 74 488 106 528
rect 106 488 110 528
rect 172 368 212 408
<< metal2 >>
rect 66 528 114 537
rect 66 488 70 528
rect 110 488 114 528
rect 66 150 114 488
rect 168 408 216 417
rect 168 368 172 408
rect 212 368 216 408
rect 168 150 216 368
rect 24 90 360 150
<< metal3 >>
rect 0 716 384 796
<< labels >>
rlabel metal1 0 712 384 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 384 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 384 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal1 273 190 315 310 0 LO
port 5 nsew signal output
rlabel metal2 24 90 360 150 0 HI
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
