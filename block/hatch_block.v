// A twelve-stage shift register and a six-bit Johnson counter, made of the library's own cells on one clock.
// The shift register delays shift_in by twelve rising edges of clk, and its stages are ordered so that
// each flop kind drives each kind at least once. The counter feeds its inverted last bit back into its
// first and steps through twelve states. No flop has a reset, so the counter runs from whatever state it
// powers up in.
`timescale 1ns/1ps
module hatch_block (clk, shift_in, shift_out, count);
    input clk;
    input shift_in;
    output shift_out;
    output [5:0] count;

    wire [10:0] stage;
    wire count_feedback;

    // shift register: T T A A S S T S A T A S
    tgff_1   shift_00 (.D(shift_in),  .CLK(clk), .Q(stage[0]));
    tgff_1   shift_01 (.D(stage[0]),  .CLK(clk), .Q(stage[1]));
    acff_1   shift_02 (.D(stage[1]),  .CLK(clk), .Q(stage[2]));
    acff_1   shift_03 (.D(stage[2]),  .CLK(clk), .Q(stage[3]));
    acssff_1 shift_04 (.D(stage[3]),  .CLK(clk), .Q(stage[4]));
    acssff_1 shift_05 (.D(stage[4]),  .CLK(clk), .Q(stage[5]));
    tgff_1   shift_06 (.D(stage[5]),  .CLK(clk), .Q(stage[6]));
    acssff_1 shift_07 (.D(stage[6]),  .CLK(clk), .Q(stage[7]));
    acff_1   shift_08 (.D(stage[7]),  .CLK(clk), .Q(stage[8]));
    tgff_1   shift_09 (.D(stage[8]),  .CLK(clk), .Q(stage[9]));
    acff_1   shift_10 (.D(stage[9]),  .CLK(clk), .Q(stage[10]));
    acssff_1 shift_11 (.D(stage[10]), .CLK(clk), .Q(shift_out));

    // Johnson counter
    inv_1    count_invert (.A(count[5]), .Y(count_feedback));
    tgff_1   count_0 (.D(count_feedback), .CLK(clk), .Q(count[0]));
    acff_1   count_1 (.D(count[0]), .CLK(clk), .Q(count[1]));
    acssff_1 count_2 (.D(count[1]), .CLK(clk), .Q(count[2]));
    tgff_1   count_3 (.D(count[2]), .CLK(clk), .Q(count[3]));
    acff_1   count_4 (.D(count[3]), .CLK(clk), .Q(count[4]));
    acssff_1 count_5 (.D(count[4]), .CLK(clk), .Q(count[5]));
endmodule
