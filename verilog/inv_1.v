// inv_1: Y = !A; timing comes with the Liberty of the characteriser
`timescale 1ns/1ps
`celldefine
module inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
