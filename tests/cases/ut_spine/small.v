// the cells of the small SPEF's instances (small_net.tcl, tests/spine/load.test): the netlist
// the sizer reads with --netlist when a SPEF line names no cell
module small (input a, output p);
  wire y, x;
  ut_spine_buf u_buf (.A(a), .Y(y));
  sg13g2_inv_16 \ld[0].u  (.A(y), .Y());
  sg13g2_inv_16 \ld[1].u  (.A(y), .Y());
  sg13g2_inv_16 \ld[2].u  (.A(y), .Y(p));
  sg13g2_inv_1 u_x (.A(a), .Y(x));
endmodule
