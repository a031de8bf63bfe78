magic
tech ihp-sg13g2
timestamp 1797391301
<< checkpaint >>
rect -1000 -1000 1000 1000
<< dnwell >>
rect 0 -31 144 409
<< nwell >>
rect 0 206 144 409
rect 82 31 144 206
rect 0 -31 144 31
<< metal1 >>
rect 0 356 144 400
rect 0 -22 144 22
<< metal3 >>
rect 0 169 144 209
<< labels >>
rlabel metal1 0 356 144 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 144 22 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 169 144 209 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
