// hzinv_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzinv_1 (Y1, Y2, A1, A2);
  input A1, A2;
  output Y1, Y2;

  assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;
  assign Y2 = (A1 ^ A2) ? 1'bz : ~A1;

  specify
    (A1 => Y1) = (0.1010, 0.0834, 0.0021, 0.1010, 0.0280, 0.0834);
    (A2 => Y1) = (0.0914, 0.0916, 0.0136, 0.0914, 0.0102, 0.0916);
    (A1 => Y2) = (0.0914, 0.0915, 0.0127, 0.0914, 0.0092, 0.0915);
    (A2 => Y2) = (0.1035, 0.0855, 0.0041, 0.1035, 0.0328, 0.0855);
  endspecify
endmodule
`endcelldefine
