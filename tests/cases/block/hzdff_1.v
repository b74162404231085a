// hzdff_1 stand-in for the block testbench

`timescale 1ns/1ps
module hzdff_1 (Q1, Q2, D1, D2, CLK1, CLK2);
  input D1, D2, CLK1, CLK2;
  output Q1, Q2;

  // FAULT "stuck" holds both copies at 0, "split" holds copy 2 at 0 while copy 1 captures
  parameter FAULT = "none";
  parameter INIT1 = 1'bx;
  parameter INIT2 = 1'bx;

  reg IQ1 = INIT1, IQ2 = INIT2;

  // Delay the data before it is sampled
  // The kit models switch in zero time, so without this hold time the flip-flop could take
  // the bit that the same edge launches.
  wire #0.05 data1 = D1;
  wire #0.05 data2 = D2;

  // Capture only a pair that agrees, as the HZ stages float otherwise
  always @(posedge CLK1)
    if (FAULT == "stuck")
      IQ1 <= 1'b0;
    else if (data1 === data2)
      IQ1 <= data1;

  always @(posedge CLK2)
    if (FAULT != "none")
      IQ2 <= 1'b0;
    else if (data1 === data2)
      IQ2 <= data2;

  assign #0.3 Q1 = IQ1;
  assign #0.3 Q2 = IQ2;
endmodule
