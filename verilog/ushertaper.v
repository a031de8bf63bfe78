// ushertaper leaf slices, SG13G2: Verilog models.  Written by make verilog from
// the slices' own ngspice characterisation on their Magic R+C extraction.
// Power pins under USE_POWER_PINS; VBN is the NMOS p-well bias.
`timescale 1ns/1ps

`celldefine
module ut_inv_1 (Y, A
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
    // tt, input transition 96.6 ps, load 23.4 fF (rise, fall) ns
    (A -=> Y) = (0.1197, 0.1068);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_tap (
`ifdef USE_POWER_PINS
  VDD, VSS, VBN
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VBN;
`endif
  // no logic: rails, wells and the VBN track only
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_capl (
`ifdef USE_POWER_PINS
  VDD, VSS, VBN
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VBN;
`endif
  // no logic: rails, wells and the VBN track only
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_capr (
`ifdef USE_POWER_PINS
  VDD, VSS, VBN
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VBN;
`endif
  // no logic: rails, wells and the VBN track only
  specify
  endspecify
endmodule
`endcelldefine

