// Colser routed block

module colser_block (
    input  wire clk,
    input  wire reset_n,
    output wire serial1,
    output wire serial2,
    output reg  fault
);

    // Run the PRBS7 source, s[n] = s[n-6] xor s[n-7]
    reg [7:1] prbs;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            prbs <= 7'b0000001;
        else
            prbs <= {prbs[6:1], prbs[6] ^ prbs[7]};
    end

    // Launch the pair from two kit flip-flops
    // Instantiate them explicitly so that yosys cannot merge the two copies into one.
    wire launch1, launch2;

    (* keep *) sg13g2_dfrbp_1 launch_copy1 (.CLK(clk), .RESET_B(reset_n), .D(prbs[7]), .Q(launch1), .Q_N());
    (* keep *) sg13g2_dfrbp_1 launch_copy2 (.CLK(clk), .RESET_B(reset_n), .D(prbs[7]), .Q(launch2), .Q_N());

    // Chain three HZ inverters
    wire [3:0] pair1, pair2;

    assign pair1[0] = launch1;
    assign pair2[0] = launch2;

    (* keep *) hzinv_1 stage0 (.A1(pair1[0]), .A2(pair2[0]), .Y1(pair1[1]), .Y2(pair2[1]));
    (* keep *) hzinv_1 stage1 (.A1(pair1[1]), .A2(pair2[1]), .Y1(pair1[2]), .Y2(pair2[2]));
    (* keep *) hzinv_1 stage2 (.A1(pair1[2]), .A2(pair2[2]), .Y1(pair1[3]), .Y2(pair2[3]));

    // Capture the pair in kit flip-flops
    (* keep *) sg13g2_dfrbp_1 capture_copy1 (.CLK(clk), .RESET_B(reset_n), .D(pair1[3]), .Q(serial1), .Q_N());
    (* keep *) sg13g2_dfrbp_1 capture_copy2 (.CLK(clk), .RESET_B(reset_n), .D(pair2[3]), .Q(serial2), .Q_N());

    // Open the HZ latch while the clock is low
    // Each copy of the gate has its own inverter, so that one upset cannot open both.
    wire gate1, gate2;

    (* keep *) sg13g2_inv_1 gate_copy1 (.A(clk), .Y(gate1));
    (* keep *) sg13g2_inv_1 gate_copy2 (.A(clk), .Y(gate2));

    // Pass the launched pair through the latch
    wire latched1, latched2;

    (* keep *) hzlat_1 latch (
        .D1(launch1), .D2(launch2),
        .GATE1(gate1), .GATE2(gate2),
        .Q1(latched1), .Q2(latched2)
    );

    // Capture the latched pair at the next rising edge
    wire held1, held2;

    (* keep *) sg13g2_dfrbp_1 held_copy1 (.CLK(clk), .RESET_B(reset_n), .D(latched1), .Q(held1), .Q_N());
    (* keep *) sg13g2_dfrbp_1 held_copy2 (.CLK(clk), .RESET_B(reset_n), .D(latched2), .Q(held2), .Q_N());

    // Clock the HZ flip-flops
    // Each clock copy has its own kit buffer, so that one upset cannot clock both copies.
    // flow/keep.tcl keeps the global placement from removing the two buffers.
    wire clock1, clock2;

    (* keep *) sg13g2_buf_1 clock_copy1 (.A(clk), .X(clock1));
    (* keep *) sg13g2_buf_1 clock_copy2 (.A(clk), .X(clock2));

    // Shift the launched pair through two HZ flip-flops
    wire [1:0] shifted1, shifted2;

    (* keep *) hzdff_1 flop0 (
        .D1(launch1), .D2(launch2),
        .CLK1(clock1), .CLK2(clock2),
        .Q1(shifted1[0]), .Q2(shifted2[0])
    );
    (* keep *) hzdff_1 flop1 (
        .D1(shifted1[0]), .D2(shifted2[0]),
        .CLK1(clock1), .CLK2(clock2),
        .Q1(shifted1[1]), .Q2(shifted2[1])
    );

    // Delay the launched bit and a valid flag alongside the HZ flip-flops
    // hzdff_1 has no reset, so each flip-flop is judged only once it has captured a bit
    // launched after reset.
    reg [1:0] expected, valid;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            expected <= 2'b00;
            valid    <= 2'b00;
        end else begin
            expected <= {expected[0], launch1};
            valid    <= {valid[0], 1'b1};
        end
    end

    wire [1:0] shift_fault = valid & ((shifted1 ^ shifted2) | (shifted1 ^ expected));

    // Flag copies that disagree, a bit that the chain did not invert, one that the latch lost
    // or one that an HZ flip-flop did not capture
    // Keep a second record of the launched bit that resets low like held1, as sent resets high
    // to match the inverting chain.
    reg sent, passed;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sent   <= 1'b1;
            passed <= 1'b0;
            fault  <= 1'b0;
        end else begin
            sent   <= launch1;
            passed <= launch1;
            fault  <= fault | (serial1 ^ serial2) | (serial1 == sent)
                    | (held1 ^ held2) | (held1 != passed) | (|shift_fault);
        end
    end

endmodule
