`timescale 1ns / 1ps

module anp_up12dd_x1 (A, Y, VDDIO, VDD, VSS);
    input A;
    output Y;
    inout VDDIO;
    inout VDD;
    inout VSS;

    assign Y = A;
endmodule
