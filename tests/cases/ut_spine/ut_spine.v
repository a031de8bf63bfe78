// ut_spine -- a clock-spine-like load net for the sizer's routed-net mode
// (issue 19): a kit flop and a kit inv_1 drive ut_spine_buf, a noninverting
// macro chosen by the sizer; its output net y goes to 44 kit inv_16 inputs,
// each driving an output port, so that the placer spreads the loads over the
// core towards their ports.  The same netlist serves both runs: the macro
// sized for the lumped pin load and the one sized on the routed SPEF (each
// built as ut_spine_buf in a folder of its own).
module ut_spine (
  input         clk,
  input         d,
  output [43:0] o
);
  reg r;
  always @(posedge clk) r <= d;
  wire a, y;
  (* keep *) sg13g2_inv_1 u_drv (.A(r), .Y(a));
  ut_spine_buf u_buf (.A(a), .Y(y));
  genvar i;
  generate
    for (i = 0; i < 44; i = i + 1) begin : ld
      (* keep *) sg13g2_inv_16 u (.A(y), .Y(o[i]));
    end
  endgenerate
endmodule
