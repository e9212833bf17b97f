`timescale 1ns / 1ps

module anp_pullup33 (A, VDDIO, VSS);
    output A;
    inout VDDIO;
    inout VSS;

    pullup hold (A);
endmodule
