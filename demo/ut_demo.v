// ut_demo -- the ushertaper demonstrator block: sg13g2_stdcell logic drives
// the two default macros (ut_buf_225f, ut_buf_3p) and the test macro that
// holds one of every leaf slice (ut_sampler); each buffer drives a load made
// of kit inverters (sg13g2_inv_16, 43.5 fF of input each at tt): 5 for
// 225 fF, 69 for 3 pF.  The loads' outputs are XOR-reduced so that nothing is
// swept away.  VDD, VSS and VBN reach the macros through the power grid.
module ut_demo (
  input  clk,
  input  rst_n,
  input  [3:0] din,
  output q225,
  output q3p,
  output qs
);
  reg [3:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 4'b0; else r <= din ^ {r[2:0], r[3]};

  wire y225, y3p, ys, hi, lo;
  ut_buf_225f u_buf225 (.A(r[0] & r[1]), .Y(y225));
  ut_buf_3p   u_buf3p  (.A(r[2] | r[3]), .Y(y3p));
  ut_sampler  u_sampler (.A(^r), .Y(ys), .HI(hi), .LO(lo));

  wire [4:0]  l225;
  wire [68:0] l3p;
  genvar i;
  generate
    for (i = 0; i < 5; i = i + 1) begin : ld225
      (* keep *) sg13g2_inv_16 u (.A(y225), .Y(l225[i]));
    end
    for (i = 0; i < 69; i = i + 1) begin : ld3p
      (* keep *) sg13g2_inv_16 u (.A(y3p), .Y(l3p[i]));
    end
  endgenerate

  reg q225_r, q3p_r, qs_r;
  always @(posedge clk) begin
    q225_r <= ^l225;
    q3p_r  <= ^l3p;
    qs_r   <= (ys & hi) | lo;
  end
  assign q225 = q225_r;
  assign q3p  = q3p_r;
  assign qs   = qs_r;
endmodule
