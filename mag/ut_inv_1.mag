magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438857
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 288 818
<< nwell >>
rect 0 412 288 818
rect 0 -62 288 62
<< nmos >>
rect 131 186 157 334
<< pmos >>
rect 131 474 157 698
<< ndiff >>
rect 63 300 131 334
rect 63 200 77 300
rect 109 200 131 300
rect 63 186 131 200
rect 157 300 225 334
rect 157 200 179 300
rect 211 200 225 300
rect 157 186 225 200
<< pdiff >>
rect 63 664 131 698
rect 63 488 77 664
rect 109 488 131 664
rect 63 474 131 488
rect 157 664 225 698
rect 157 488 179 664
rect 211 488 225 664
rect 157 474 225 488
<< ndiffc >>
rect 77 200 109 300
rect 179 200 211 300
<< pdiffc >>
rect 77 488 109 664
rect 179 488 211 664
<< poly >>
rect 131 698 157 734
rect 131 418 157 474
rect 63 404 157 418
rect 63 372 77 404
rect 109 372 157 404
rect 63 358 157 372
rect 131 334 157 358
rect 131 150 157 186
<< polycont >>
rect 77 372 109 404
<< metal1 >>
rect 0 712 288 800
rect 77 664 109 712
rect 77 478 109 488
rect 174 664 216 674
rect 174 488 179 664
rect 211 488 216 664
rect 63 408 123 418
rect 63 368 73 408
rect 113 368 123 408
rect 63 358 123 368
rect 77 300 109 310
rect 77 44 109 200
rect 174 300 216 488
rect 174 200 179 300
rect 211 200 216 300
rect 174 140 216 200
rect 174 100 175 140
rect 215 100 216 140
rect 174 90 216 100
rect 0 -44 288 44
<< via1 >>
rect 73 404 113 408
rect 73 372 77 404
rect 77 372 109 404
rect 109 372 113 404
rect 73 368 113 372
rect 175 100 215 140
<< metal2 >>
rect 69 408 117 417
rect 69 368 73 408
rect 113 368 117 408
rect 69 150 117 368
rect 24 90 117 150
rect 166 140 264 150
rect 166 100 175 140
rect 215 100 264 140
rect 166 90 264 100
<< metal3 >>
rect 0 716 288 796
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 288 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 117 150 0 A
port 4 nsew signal input
rlabel metal2 166 90 264 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
