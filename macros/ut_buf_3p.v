// ut_buf_3p: ushertaper tapered buffer, N = 3 stages, F = 8.767, C_L = 3000 fF, inverting
`celldefine
module ut_buf_3p (Y, A
`ifdef USE_POWER_PINS
  , VDD, VSS, VBN
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VBN;
`endif
  not (Y, A);
  specify
    // tt, at the design load (rise, fall) ns
    (A -=> Y) = (0.4801, 0.4589);
  endspecify
endmodule
`endcelldefine
