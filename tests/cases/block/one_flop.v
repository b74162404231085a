// One hzdff_1 for the grid sweep test

module one_flop (
    input  wire d1,
    input  wire d2,
    input  wire clk1,
    input  wire clk2,
    output wire q1,
    output wire q2
);

    hzdff_1 flop0 (.D1(d1), .D2(d2), .CLK1(clk1), .CLK2(clk2), .Q1(q1), .Q2(q2));

endmodule
