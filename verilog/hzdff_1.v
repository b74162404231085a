// hzdff_1, written by colser.verilog from colser_tt.lib
`timescale 1ns/1ps
`celldefine
module hzdff_1 (Q1, Q2, D1, D2, CLK1, CLK2);
  input D1, D2, CLK1, CLK2;
  output Q1, Q2;

  reg IQ, IQ_MASTER;

  // Master open while both clock copies are low, slave while both are high
  // Copies that disagree leave the HZ stages floating, so each latch keeps its value
  always @(D1 or D2 or CLK1 or CLK2) begin
    if ({CLK1, CLK2} === 2'b00)
      case ({D1, D2})
        2'b00: IQ_MASTER = 1'b0;
        2'b11: IQ_MASTER = 1'b1;
        default: if (^{D1, D2} === 1'bx) IQ_MASTER = 1'bx;
      endcase
    else if (CLK1 !== 1'b1 && CLK2 !== 1'b1 && {D1, D2} !== {2{IQ_MASTER}})
      IQ_MASTER = 1'bx;
    if ({CLK1, CLK2} === 2'b11)
      IQ = IQ_MASTER;
    else if (CLK1 !== 1'b0 && CLK2 !== 1'b0 && IQ_MASTER !== IQ)
      IQ = 1'bx;
  end

  assign Q1 = IQ;
  assign Q2 = IQ;

  specify
    (posedge CLK1 => (Q1 : D1)) = (0.4327, 0.4132);
    (posedge CLK2 => (Q1 : D1)) = (0.4327, 0.4132);
    (posedge CLK1 => (Q2 : D2)) = (0.4084, 0.3597);
    (posedge CLK2 => (Q2 : D2)) = (0.4084, 0.3597);
    $setuphold(posedge CLK1, posedge D1, 0.1636, -0.1275);
    $setuphold(posedge CLK1, negedge D1, 0.1328, -0.0782);
    $setuphold(posedge CLK2, posedge D1, 0.1636, -0.1275);
    $setuphold(posedge CLK2, negedge D1, 0.1328, -0.0782);
    $setuphold(posedge CLK1, posedge D2, 0.1636, -0.1275);
    $setuphold(posedge CLK1, negedge D2, 0.1328, -0.0782);
    $setuphold(posedge CLK2, posedge D2, 0.1636, -0.1275);
    $setuphold(posedge CLK2, negedge D2, 0.1328, -0.0782);
  endspecify
endmodule
`endcelldefine
