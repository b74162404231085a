// hzlat_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzlat_1 (Q1, Q2, D1, D2, GATE1, GATE2);
  input D1, D2, GATE1, GATE2;
  output Q1, Q2;

  reg IQ;

  // Copies that disagree leave the HZ stages floating, so the latch keeps its value
  always @(D1 or D2 or GATE1 or GATE2)
    if ({GATE1, GATE2} === 2'b11)
      case ({D1, D2})
        2'b00: IQ = 1'b0;
        2'b11: IQ = 1'b1;
        default: if (^{D1, D2} === 1'bx) IQ = 1'bx;
      endcase
    else if (GATE1 !== 1'b0 && GATE2 !== 1'b0 && {D1, D2} !== {2{IQ}})
      IQ = 1'bx;

  assign Q1 = IQ;
  assign Q2 = IQ;

  specify
    (D1 => Q1) = (0.2578, 0.2782);
    (D2 => Q1) = (0.2578, 0.2782);
    (posedge GATE1 => (Q1 : D1)) = (0.2917, 0.3068);
    (posedge GATE2 => (Q1 : D1)) = (0.2917, 0.3068);
    (D1 => Q2) = (0.2426, 0.2574);
    (D2 => Q2) = (0.2426, 0.2574);
    (posedge GATE1 => (Q2 : D2)) = (0.2737, 0.2798);
    (posedge GATE2 => (Q2 : D2)) = (0.2737, 0.2798);
    $setuphold(negedge GATE1, posedge D1, 0.1164, -0.1158);
    $setuphold(negedge GATE1, negedge D1, 0.1572, -0.1548);
    $setuphold(negedge GATE2, posedge D1, 0.1164, -0.1158);
    $setuphold(negedge GATE2, negedge D1, 0.1572, -0.1548);
    $setuphold(negedge GATE1, posedge D2, 0.1164, -0.1158);
    $setuphold(negedge GATE1, negedge D2, 0.1572, -0.1548);
    $setuphold(negedge GATE2, posedge D2, 0.1164, -0.1158);
    $setuphold(negedge GATE2, negedge D2, 0.1572, -0.1548);
  endspecify
endmodule
`endcelldefine
