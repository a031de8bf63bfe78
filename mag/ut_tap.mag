magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797391301
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 288 818
<< nwell >>
rect 0 412 288 818
rect 0 -62 288 62
<< psubdiff >>
rect 84 300 204 334
rect 84 200 128 300
rect 160 200 204 300
rect 84 186 204 200
<< nsubdiff >>
rect 84 664 204 698
rect 84 488 128 664
rect 160 488 204 664
rect 84 474 204 488
<< psubdiffcont >>
rect 128 200 160 300
<< nsubdiffcont >>
rect 128 488 160 664
<< metal1 >>
rect 0 712 288 800
rect 128 664 160 712
rect 128 478 160 488
rect 123 398 165 418
rect 123 358 124 398
rect 164 358 165 398
rect 123 300 165 358
rect 123 200 128 300
rect 160 200 165 300
rect 123 190 165 200
rect 0 -44 288 44
<< via1 >>
rect 124 358 164 398
<< metal2 >>
rect 104 398 184 418
rect 104 358 124 398
rect 164 358 184 398
rect 104 338 184 358
<< via2 >>
rect 124 358 164 398
<< metal3 >>
rect 0 398 288 418
rect 0 358 124 398
rect 164 358 288 398
rect 0 338 288 358
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 338 288 418 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
