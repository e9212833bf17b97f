`timescale 1ns / 1ps

module anp_pulldown33 (A, VDDIO, VSS);
    output A;
    inout VDDIO;
    inout VSS;

    pulldown hold (A);
endmodule
