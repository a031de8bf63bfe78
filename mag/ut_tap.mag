magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797414885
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
rect 60 664 132 698
rect 60 488 80 664
rect 112 488 132 664
rect 60 474 132 488
<< psubdiffcont >>
rect 80 200 112 300
<< nsubdiffcont >>
rect 80 488 112 664
<< metal1 >>
rect 0 712 192 800
rect 70 664 122 712
rect 70 488 80 664
rect 112 488 122 664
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
rect 68 776 124 785
rect 68 736 76 776
rect 116 736 124 776
rect 68 340 124 736
rect 68 300 76 340
rect 116 300 124 340
rect 68 291 124 300
<< via2 >>
rect 76 736 116 776
<< metal3 >>
rect 0 776 192 796
rect 0 736 76 776
rect 116 736 192 776
rect 0 716 192 736
<< labels >>
rlabel metal1 0 712 192 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 192 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 192 796 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
