magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438866
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 350 818
<< nwell >>
rect 0 412 350 818
rect 226 62 350 412
rect 0 -62 350 62
<< psubdiff >>
rect 30 300 102 334
rect 30 200 50 300
rect 82 200 102 300
rect 30 186 102 200
<< nsubdiff >>
rect 30 606 102 620
rect 30 488 50 606
rect 82 488 102 606
rect 30 474 102 488
<< psubdiffcont >>
rect 50 200 82 300
<< nsubdiffcont >>
rect 50 488 82 606
<< metal1 >>
rect 0 712 288 800
rect 40 606 92 712
rect 40 488 50 606
rect 82 488 92 606
rect 40 478 92 488
rect 40 340 226 350
rect 40 300 180 340
rect 220 300 226 340
rect 40 200 50 300
rect 82 290 226 300
rect 82 200 92 290
rect 40 190 92 200
rect 0 -44 288 44
<< via1 >>
rect 180 300 220 340
<< metal2 >>
rect 172 726 228 735
rect 172 686 180 726
rect 220 686 228 726
rect 172 340 228 686
rect 172 300 180 340
rect 220 300 228 340
rect 172 291 228 300
<< via2 >>
rect 180 686 220 726
<< metal3 >>
rect 0 726 288 796
rect 0 716 180 726
rect 160 686 180 716
rect 220 716 288 726
rect 220 686 240 716
rect 160 677 240 686
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 288 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal3 160 677 240 716 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
