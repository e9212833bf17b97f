`timescale 1ns / 1ps

module anp_keeper33 (A, S, VDDIO, VSS);
    output A;
    input S;
    inout VDDIO;
    inout VSS;

    assign A = S;
endmodule
