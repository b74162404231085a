// hzinv_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzinv_1 (Y1, Y2, A1, A2);
  input A1, A2;
  output Y1, Y2;

  assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;
  assign Y2 = (A1 ^ A2) ? 1'bz : ~A1;

  specify
    (A1 => Y1) = (0.1024, 0.0845, 0.0027, 0.1024, 0.0294, 0.0845);
    (A2 => Y1) = (0.0916, 0.0917, 0.0129, 0.0916, 0.0093, 0.0917);
    (A1 => Y2) = (0.0931, 0.0930, 0.0145, 0.0931, 0.0111, 0.0930);
    (A2 => Y2) = (0.1042, 0.0860, 0.0043, 0.1042, 0.0329, 0.0860);
  endspecify
endmodule
`endcelldefine
