magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438858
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
rect 230 474 256 698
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
rect 154 664 230 698
rect 154 488 176 664
rect 208 488 230 664
rect 154 474 230 488
rect 256 664 324 698
rect 256 488 278 664
rect 310 488 324 664
rect 256 474 324 488
<< ndiffc >>
rect 74 200 106 300
rect 176 200 208 300
rect 278 200 310 300
<< pdiffc >>
rect 74 488 106 664
rect 176 488 208 664
rect 278 488 310 664
<< poly >>
rect 128 698 154 734
rect 230 698 256 734
rect 128 418 154 474
rect 230 418 256 474
rect 60 404 324 418
rect 60 372 74 404
rect 106 372 278 404
rect 310 372 324 404
rect 60 358 324 372
rect 128 334 154 358
rect 230 334 256 358
rect 128 150 154 186
rect 230 150 256 186
<< polycont >>
rect 74 372 106 404
rect 278 372 310 404
<< metal1 >>
rect 0 712 384 800
rect 74 664 106 712
rect 74 478 106 488
rect 171 664 213 674
rect 171 488 176 664
rect 208 488 213 664
rect 60 408 120 418
rect 60 368 70 408
rect 110 368 120 408
rect 60 358 120 368
rect 74 300 106 310
rect 74 44 106 200
rect 171 300 213 488
rect 278 664 310 712
rect 278 478 310 488
rect 264 404 324 418
rect 264 372 278 404
rect 310 372 324 404
rect 264 358 324 372
rect 171 200 176 300
rect 208 200 213 300
rect 171 140 213 200
rect 171 100 172 140
rect 212 100 213 140
rect 171 90 213 100
rect 278 300 310 310
rect 278 44 310 200
rect 0 -44 384 44
<< via1 >>
rect 70 404 110 408
rect 70 372 74 404
rect 74 372 106 404
rect 106 372 110 404
rect 70 368 110 372
rect 172 100 212 140
<< metal2 >>
rect 66 408 114 417
rect 66 368 70 408
rect 110 368 114 408
rect 66 150 114 368
rect 24 90 114 150
rect 163 140 360 150
rect 163 100 172 140
rect 212 100 360 140
rect 163 90 360 100
<< metal3 >>
rect 0 716 384 796
<< labels >>
rlabel metal1 0 712 384 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 384 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 384 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 114 150 0 A
port 4 nsew signal input
rlabel metal2 163 90 360 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
