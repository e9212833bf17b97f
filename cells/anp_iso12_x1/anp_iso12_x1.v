`timescale 1ns / 1ps

module anp_iso12_x1 (A, ISO, Y, VDD, VSS);
    input A;
    input ISO;
    output Y;
    inout VDD;
    inout VSS;

    assign Y = A & ~ISO;
endmodule
