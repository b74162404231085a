// Colser block testbench

`timescale 1ns/1ps
module colser_block_tb;
  reg clk = 1'b0;
  reg reset_n = 1'b1;
  wire serial1, serial2, fault;

  colser_block dut (.clk(clk), .reset_n(reset_n), .serial1(serial1), .serial2(serial2), .fault(fault));

`ifdef FAULT_INSTANCE
  defparam dut.`FAULT_INSTANCE.FAULT = `FAULT_KIND;
`endif
`ifdef INIT_INSTANCE
  defparam dut.`INIT_INSTANCE.INIT1 = 1'b1;
  defparam dut.`INIT_INSTANCE.INIT2 = 1'b0;
`endif

  always #2.5 clk = ~clk;

  integer cycle;
  integer first = -1;

  initial begin
    // Pulse reset before the first edge, so that the HZ flip-flops start from power-up
    #0.5 reset_n = 1'b0;
    #1 reset_n = 1'b1;

    // Run two PRBS7 periods and note the first cycle whose fault is not 0
    for (cycle = 0; cycle < 254; cycle = cycle + 1) begin
      @(posedge clk);
      #1;
      if (fault !== 1'b0 && first < 0)
        first = cycle;
    end
    $display("block: fault %b after %0d cycles, first raised in cycle %0d", fault, cycle, first);
    $finish;
  end
endmodule
