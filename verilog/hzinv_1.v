// hzinv_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzinv_1 (Y1, Y2, A1, A2);
  input A1, A2;
  output Y1, Y2;

  assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;
  assign Y2 = (A1 ^ A2) ? 1'bz : ~A1;

  specify
    (A1 => Y1) = (0.1025, 0.0846, 0.0030, 0.1025, 0.0303, 0.0846);
    (A2 => Y1) = (0.0922, 0.0922, 0.0141, 0.0922, 0.0106, 0.0922);
    (A1 => Y2) = (0.0915, 0.0917, 0.0131, 0.0915, 0.0096, 0.0917);
    (A2 => Y2) = (0.1027, 0.0847, 0.0033, 0.1027, 0.0308, 0.0847);
  endspecify
endmodule
`endcelldefine
