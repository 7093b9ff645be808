// Drives a flop model through a fixed pattern and prints Q after every rising edge
`timescale 1ns/1ps
module flop_tb;
    reg D = 0, CLK = 0;
    wire Q;
    integer step;
    reg [7:0] pattern = 8'b1011_0010;

    `FLOP dut (.D(D), .CLK(CLK), .Q(Q));

    initial begin
        for (step = 0; step < 8; step = step + 1) begin
            D = pattern[step];
            #5 CLK = 1;
            #1 $display("Q=%b D=%b", Q, D);
            #4 CLK = 0;
            D = ~pattern[step];
            #5;
        end
        $finish;
    end
endmodule
