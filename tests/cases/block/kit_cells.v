// Kit cell stand-ins for the block testbench

`timescale 1ns/1ps
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  input CLK, D, RESET_B;
  output reg Q;
  output Q_N;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;

  assign Q_N = ~Q;
endmodule

module sg13g2_inv_1 (Y, A);
  input A;
  output Y;

  assign Y = ~A;
endmodule

module sg13g2_buf_1 (X, A);
  input A;
  output X;

  assign X = A;
endmodule
