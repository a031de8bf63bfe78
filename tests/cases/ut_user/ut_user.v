// ut_user -- a user's block written from the README section "Use a macro in
// your block" alone: kit flops drive a 1 pF on-chip load (23 sg13g2_inv_16
// inputs, 43.5 fF each at tt) through ut_user_1p, a macro made by the CLI
// (make macro NAME=ut_user_1p CL=1p).
module ut_user (
  input  clk,
  input  d,
  output q
);
  reg r;
  always @(posedge clk) r <= d;
  wire y;
  ut_user_1p u_buf (.A(r), .Y(y));
  wire [22:0] l;
  genvar i;
  generate
    for (i = 0; i < 23; i = i + 1) begin : ld
      (* keep *) sg13g2_inv_16 u (.A(y), .Y(l[i]));
    end
  endgenerate
  reg qr;
  always @(posedge clk) qr <= ^l;
  assign q = qr;
endmodule
