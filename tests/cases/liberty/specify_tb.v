// Times the output edges of a flop model and of inv_1 after the input edges that cause them
`timescale 1ns/1ps
module specify_tb;
    reg D = 0, CLK = 0, A = 1;
    wire Q, Y;
    realtime start;

    `FLOP flop (.D(D), .CLK(CLK), .Q(Q));
    inv_1 inverter (.A(A), .Y(Y));

    initial begin
        // Q and Y start unknown, so one edge first sets them to 0
        #10 CLK = 1;
        #5 CLK = 0;
        D = 1;

        #5 CLK = 1;
        start = $realtime;
        @(Q) $display("clk_q_rise %0.4f", $realtime - start);
        #5 CLK = 0;
        D = 0;
        #5 CLK = 1;
        start = $realtime;
        @(Q) $display("clk_q_fall %0.4f", $realtime - start);

        #5 A = 0;
        start = $realtime;
        @(Y) $display("a_y_rise %0.4f", $realtime - start);
        #5 A = 1;
        start = $realtime;
        @(Y) $display("a_y_fall %0.4f", $realtime - start);
        $finish;
    end

    // an edge that never comes must not hang the run
    initial #200 $finish;
endmodule
