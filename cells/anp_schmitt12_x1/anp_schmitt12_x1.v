`timescale 1ns / 1ps

module anp_schmitt12_x1 (A, Y, VDD, VSS);
    input A;
    output Y;
    inout VDD;
    inout VSS;

    assign Y = A;
endmodule
