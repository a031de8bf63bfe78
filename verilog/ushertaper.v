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
    (A -=> Y) = (0.1188, 0.1061);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_2 (Y, A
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
    (A -=> Y) = (0.0847, 0.0787);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_3 (Y, A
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
    (A -=> Y) = (0.0734, 0.0689);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_4 (Y, A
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
    (A -=> Y) = (0.0658, 0.0623);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_6 (Y, A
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
    (A -=> Y) = (0.0577, 0.0553);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_8 (Y, A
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
    (A -=> Y) = (0.0531, 0.0514);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_12 (Y, A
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
    (A -=> Y) = (0.0481, 0.0472);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_inv_16 (Y, A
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
    (A -=> Y) = (0.0455, 0.0451);
  endspecify
endmodule
`endcelldefine

`celldefine
module ut_in (Y, A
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
    (A -=> Y) = (0.1860, 0.1636);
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

`celldefine
module ut_fill (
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
module ut_tie (HI, LO
`ifdef USE_POWER_PINS
  , VDD, VSS, VBN
`endif
);
  output HI, LO;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VBN;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
  // constant outputs: no timing arcs
  specify
  endspecify
endmodule
`endcelldefine

