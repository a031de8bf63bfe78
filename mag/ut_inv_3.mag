magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438859
<< checkpaint >>
rect -2000 -2000 2001 2001
<< dnwell >>
rect 0 -62 480 818
<< nwell >>
rect 0 412 480 818
rect 0 -62 480 62
<< nmos >>
rect 125 186 151 334
rect 227 186 253 334
rect 329 186 355 334
<< pmos >>
rect 125 474 151 698
rect 227 474 253 698
rect 329 474 355 698
<< ndiff >>
rect 57 300 125 334
rect 57 200 71 300
rect 103 200 125 300
rect 57 186 125 200
rect 151 300 227 334
rect 151 200 173 300
rect 205 200 227 300
rect 151 186 227 200
rect 253 300 329 334
rect 253 200 275 300
rect 307 200 329 300
rect 253 186 329 200
rect 355 300 423 334
rect 355 200 377 300
rect 409 200 423 300
rect 355 186 423 200
<< pdiff >>
rect 57 664 125 698
rect 57 488 71 664
rect 103 488 125 664
rect 57 474 125 488
rect 151 664 227 698
rect 151 488 173 664
rect 205 488 227 664
rect 151 474 227 488
rect 253 664 329 698
rect 253 488 275 664
rect 307 488 329 664
rect 253 474 329 488
rect 355 664 423 698
rect 355 488 377 664
rect 409 488 423 664
rect 355 474 423 488
<< ndiffc >>
rect 71 200 103 300
rect 173 200 205 300
rect 275 200 307 300
rect 377 200 409 300
<< pdiffc >>
rect 71 488 103 664
rect 173 488 205 664
rect 275 488 307 664
rect 377 488 409 664
<< poly >>
rect 125 698 151 734
rect 227 698 253 734
rect 329 698 355 734
rect 125 418 151 474
rect 227 418 253 474
rect 329 418 355 474
rect 57 404 355 418
rect 57 372 71 404
rect 103 372 275 404
rect 307 372 355 404
rect 57 358 355 372
rect 125 334 151 358
rect 227 334 253 358
rect 329 334 355 358
rect 125 150 151 186
rect 227 150 253 186
rect 329 150 355 186
<< polycont >>
rect 71 372 103 404
rect 275 372 307 404
<< metal1 >>
rect 0 712 480 800
rect 71 664 103 712
rect 71 478 103 488
rect 168 664 210 674
rect 168 488 173 664
rect 205 488 210 664
rect 57 408 117 418
rect 57 368 67 408
rect 107 368 117 408
rect 57 358 117 368
rect 71 300 103 310
rect 71 44 103 200
rect 168 300 210 488
rect 275 664 307 712
rect 275 478 307 488
rect 372 664 414 674
rect 372 488 377 664
rect 409 488 414 664
rect 261 404 321 418
rect 261 372 275 404
rect 307 372 321 404
rect 261 358 321 372
rect 168 200 173 300
rect 205 200 210 300
rect 168 140 210 200
rect 168 100 169 140
rect 209 100 210 140
rect 168 90 210 100
rect 275 300 307 310
rect 275 44 307 200
rect 372 300 414 488
rect 372 200 377 300
rect 409 200 414 300
rect 372 140 414 200
rect 372 100 373 140
rect 413 100 414 140
rect 372 90 414 100
rect 0 -44 480 44
<< via1 >>
rect 67 404 107 408
rect 67 372 71 404
rect 71 372 103 404
rect 103 372 107 404
rect 67 368 107 372
rect 169 100 209 140
rect 373 100 413 140
<< metal2 >>
rect 63 408 111 417
rect 63 368 67 408
rect 107 368 111 408
rect 63 150 111 368
rect 24 90 111 150
rect 160 140 456 150
rect 160 100 169 140
rect 209 100 373 140
rect 413 100 456 140
rect 160 90 456 100
<< metal3 >>
rect 0 716 480 796
<< labels >>
rlabel metal1 0 712 480 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 480 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal3 0 716 480 796 0 VBN
port 3 nsew ground bidirectional
rlabel metal2 24 90 111 150 0 A
port 4 nsew signal input
rlabel metal2 160 90 456 150 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
