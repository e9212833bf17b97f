`timescale 1ns / 1ps

module anp_schmitt33_x1 (A, Y, VDDIO, VSS);
    input A;
    output Y;
    inout VDDIO;
    inout VSS;

    assign Y = A;
endmodule
