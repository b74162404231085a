// hzinv_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzinv_1 (Y1, Y2, A1, A2);
  input A1, A2;
  output Y1, Y2;

  assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;
  assign Y2 = (A1 ^ A2) ? 1'bz : ~A1;

  specify
    (A1 => Y1) = (0.1039, 0.0856, 0.0038, 0.1039, 0.0318, 0.0856);
    (A2 => Y1) = (0.0925, 0.0924, 0.0135, 0.0925, 0.0100, 0.0924);
    (A1 => Y2) = (0.0928, 0.0926, 0.0150, 0.0928, 0.0117, 0.0926);
    (A2 => Y2) = (0.1013, 0.0836, 0.0018, 0.1013, 0.0276, 0.0836);
  endspecify
endmodule
`endcelldefine
