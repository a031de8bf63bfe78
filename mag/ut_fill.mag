magic
tech ihp-sg13g2
timestamp 1797438867
<< checkpaint >>
rect -1000 -1000 1000 1000
<< dnwell >>
rect 0 -31 48 409
<< nwell >>
rect 0 206 48 409
rect 0 -31 48 31
<< metal1 >>
rect 0 356 48 400
rect 0 -22 48 22
<< metal3 >>
rect 0 358 48 398
<< labels >>
rlabel metal1 0 356 48 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 48 22 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 358 48 398 0 VBN
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
