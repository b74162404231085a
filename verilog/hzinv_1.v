// hzinv_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzinv_1 (Y1, Y2, A1, A2);
  input A1, A2;
  output Y1, Y2;

  assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;
  assign Y2 = (A1 ^ A2) ? 1'bz : ~A1;

  specify
    (A1 => Y1) = (0.0947, 0.0862, 0.0222, 0.0947, 0.0835, 0.0862);
    (A2 => Y1) = (0.0994, 0.0904, 0.0329, 0.0994, 0.0834, 0.0904);
    (A1 => Y2) = (0.0958, 0.0870, 0.0224, 0.0958, 0.0835, 0.0870);
    (A2 => Y2) = (0.1024, 0.0928, 0.0542, 0.1024, 0.0834, 0.0928);
  endspecify
endmodule
`endcelldefine
