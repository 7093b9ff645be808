// Loads a counter state into hatch_block and prints its ports just before every rising edge
`timescale 1ns/1ps
module block_tb;
    reg clk = 0;
    reg shift_in = 0;
    wire shift_out;
    wire [5:0] count;
    reg [15:0] pattern = 16'hACE1;
    reg [5:0] start = `START;
    integer cycle;

    hatch_block dut (.clk(clk), .shift_in(shift_in), .shift_out(shift_out), .count(count));

    initial begin
        for (cycle = 1; cycle <= `CYCLES; cycle = cycle + 1) begin
            shift_in = pattern[0];
            // The flops have no reset, so the first six edges shift the start state into the counter
            // through its feedback net, count[5] first.
            if (cycle <= 6)
                force dut.count_feedback = start[6 - cycle];
            else
                release dut.count_feedback;
            #4 $display("cycle=%0d in=%b out=%b count=%b", cycle, shift_in, shift_out, count);
            #1 clk = 1;
            #5 clk = 0;
            pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
        end
        $finish;
    end
endmodule
