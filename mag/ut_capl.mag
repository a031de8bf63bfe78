magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438865
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect -62 -62 288 818
<< nwell >>
rect -62 412 288 818
rect -62 62 62 412
rect -62 -62 288 62
<< psubdiff >>
rect 186 300 258 334
rect 186 200 206 300
rect 238 200 258 300
rect 186 186 258 200
<< nsubdiff >>
rect 186 606 258 620
rect 186 488 206 606
rect 238 488 258 606
rect 186 474 258 488
<< psubdiffcont >>
rect 206 200 238 300
<< nsubdiffcont >>
rect 206 488 238 606
<< metal1 >>
rect 0 712 288 800
rect 196 606 248 712
rect 196 488 206 606
rect 238 488 248 606
rect 196 478 248 488
rect 62 340 248 350
rect 62 300 68 340
rect 108 300 248 340
rect 62 290 206 300
rect 196 200 206 290
rect 238 200 248 300
rect 196 190 248 200
rect 0 -44 288 44
<< via1 >>
rect 68 300 108 340
<< metal2 >>
rect 60 726 116 735
rect 60 686 68 726
rect 108 686 116 726
rect 60 340 116 686
rect 60 300 68 340
rect 108 300 116 340
rect 60 291 116 300
<< via2 >>
rect 68 686 108 726
<< metal3 >>
rect 0 726 288 796
rect 0 716 68 726
rect 48 686 68 716
rect 108 716 288 726
rect 108 686 128 716
rect 48 677 128 686
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 288 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal3 48 677 128 716 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
