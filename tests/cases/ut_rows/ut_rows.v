// ut_rows -- a block of the leaf slices alone, placed by OpenROAD as
// standard cells: inverter chains of every drive, the input stage and the
// tie; the end caps come from place_endcaps, the taps from place_tapcells
// and the filler from filler insertion (tapcell.tcl, config.mk).
module ut_rows (input a, input b, output y1, output y2, output y3, output hi, output lo);
  wire [8:0] n;
  wire [8:0] m;
  // the input stage and a taper of every drive
  ut_in     u_in (.A(a),    .Y(n[0]));
  ut_inv_1  u1  (.A(n[0]), .Y(n[1]));
  ut_inv_2  u2  (.A(n[1]), .Y(n[2]));
  ut_inv_3  u3  (.A(n[2]), .Y(n[3]));
  ut_inv_4  u4  (.A(n[3]), .Y(n[4]));
  ut_inv_6  u6  (.A(n[4]), .Y(n[5]));
  ut_inv_8  u8  (.A(n[5]), .Y(n[6]));
  ut_inv_12 u12 (.A(n[6]), .Y(n[7]));
  ut_inv_16 u16 (.A(n[7]), .Y(y1));
  // a second chain, of unit inverters, from the other input
  ut_inv_1  v0  (.A(b),    .Y(m[0]));
  ut_inv_1  v1  (.A(m[0]), .Y(m[1]));
  ut_inv_2  v2  (.A(m[1]), .Y(m[2]));
  ut_inv_4  v3  (.A(m[2]), .Y(y2));
  ut_inv_1  v4  (.A(n[7]), .Y(y3));
  ut_tie    u_tie (.HI(hi), .LO(lo));
endmodule
