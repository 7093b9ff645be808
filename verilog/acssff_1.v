// acssff_1: Q = D on the rising edge of CLK; timing comes with the Liberty of the characteriser
`timescale 1ns/1ps
`celldefine
module acssff_1 (D, CLK, Q);
    input D, CLK;
    output Q;
    reg Q;

    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
