magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438864
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 192 818
<< nwell >>
rect 0 412 192 818
rect 0 -62 192 62
<< psubdiff >>
rect 60 300 132 334
rect 60 200 80 300
rect 112 200 132 300
rect 60 186 132 200
<< nsubdiff >>
rect 60 606 132 620
rect 60 488 80 606
rect 112 488 132 606
rect 60 474 132 488
<< psubdiffcont >>
rect 80 200 112 300
<< nsubdiffcont >>
rect 80 488 112 606
<< metal1 >>
rect 0 712 192 800
rect 70 606 122 712
rect 70 488 80 606
rect 112 488 122 606
rect 70 478 122 488
rect 70 340 122 350
rect 70 300 76 340
rect 116 300 122 340
rect 70 200 80 300
rect 112 200 122 300
rect 70 190 122 200
rect 0 -44 192 44
<< via1 >>
rect 76 300 116 340
<< metal2 >>
rect 68 726 124 735
rect 68 686 76 726
rect 116 686 124 726
rect 68 340 124 686
rect 68 300 76 340
rect 116 300 124 340
rect 68 291 124 300
<< via2 >>
rect 76 686 116 726
<< metal3 >>
rect 0 726 192 796
rect 0 716 76 726
rect 56 686 76 716
rect 116 716 192 726
rect 116 686 136 716
rect 56 677 136 686
<< labels >>
rlabel metal1 0 712 192 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 192 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 192 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal3 56 677 136 716 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
