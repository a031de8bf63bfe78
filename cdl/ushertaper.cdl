* ushertaper leaf slices, SG13G2 -- hand-written schematic netlists (CDL, M-form).
* Written from the circuit, not from the layout.  The NMOS sit in the isolated
* p-well, bulk VBN; the PMOS in NWell, bulk VDD.  L = 0.13u; per finger
* Wn = 0.74u, Wp = 1.12u.  The X-form for netgen is derived by scripts/cdl_xform.tcl.
* Pin order: inputs, outputs, VDD, VSS, VBN.

.SUBCKT ut_inv_1 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* Input stage: the buffer's first stage, one narrow finger (small input capacitance).
.SUBCKT ut_in A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS

* n-finger inverter slices: n parallel fingers, written with the multiplier m.
.SUBCKT ut_inv_2 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
.ENDS

.SUBCKT ut_inv_3 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=3
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=3
.ENDS

.SUBCKT ut_inv_4 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=4
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=4
.ENDS

.SUBCKT ut_inv_6 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=6
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=6
.ENDS

.SUBCKT ut_inv_8 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8
.ENDS

.SUBCKT ut_inv_12 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=12
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=12
.ENDS

.SUBCKT ut_inv_16 A Y VDD VSS VBN
MN0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=16
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=16
.ENDS
* Body-bias tap: p+ tap of the isolated p-well to VBN, n+ tap of the NWell to VDD.
.SUBCKT ut_tap VDD VSS VBN
.ENDS

* Isolation end caps: the NWell ring's sides over nBuLay.  No devices.
.SUBCKT ut_capl VDD VSS VBN
.ENDS

.SUBCKT ut_capr VDD VSS VBN
.ENDS

* Filler: rails, wells, nBuLay and the VBN track.  No devices.
.SUBCKT ut_fill VDD VSS VBN
.ENDS

* Tie: HI and LO through transistors.  X is held low by the diode MN1 and
* turns MP0 on (HI = VDD); HI turns MN0 on (LO = VSS).
.SUBCKT ut_tie HI LO VDD VSS VBN
MN1 X X VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN0 LO HI VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
