// ut_rows -- a block of the kit's standard cells and the leaf slices, placed
// by OpenROAD: the slices in their own region of rows (domain.tcl), the
// kit's cells in the rows below.  A kit flop feeds a taper of every drive
// (the input stage, ut_inv_1 .. ut_inv_16), a second chain runs from an
// input, the tie drives two outputs, and kit inverters take a node of the
// taper; the end caps come from place_endcaps, the taps from
// place_tapcells and the fillers from filler insertion (tapcell.tcl, fill.tcl).
module ut_rows (input clk, input a, input b, output y1, output y2, output y3,
                output hi, output lo, output k);
  wire [8:0] n;
  wire [3:0] m;
  wire q, kq;
  sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(a), .RESET_B(1'b1), .Q(q), .Q_N());
  // the input stage and a taper of every drive
  ut_in     u_in (.A(q),    .Y(n[0]));
  ut_inv_1  u1  (.A(n[0]), .Y(n[1]));
  ut_inv_2  u2  (.A(n[1]), .Y(n[2]));
  ut_inv_3  u3  (.A(n[2]), .Y(n[3]));
  ut_inv_4  u4  (.A(n[3]), .Y(n[4]));
  ut_inv_6  u6  (.A(n[4]), .Y(n[5]));
  ut_inv_8  u8  (.A(n[5]), .Y(n[6]));
  ut_inv_12 u12 (.A(n[6]), .Y(n[7]));
  ut_inv_16 u16 (.A(n[7]), .Y(y1));
  // a second chain, of small inverters, from the other input
  ut_inv_1  v0  (.A(b),    .Y(m[0]));
  ut_inv_1  v1  (.A(m[0]), .Y(m[1]));
  ut_inv_2  v2  (.A(m[1]), .Y(m[2]));
  ut_inv_4  v3  (.A(m[2]), .Y(y2));
  ut_inv_1  v4  (.A(n[7]), .Y(y3));
  ut_tie    u_tie (.HI(hi), .LO(lo));
  // the kit's cells on a node of the taper
  sg13g2_inv_1 k0 (.A(n[3]), .Y(kq));
  sg13g2_inv_2 k1 (.A(kq), .Y(k));
endmodule
