`timescale 1ns / 1ps

module anp_secprot (PAD, Y, VSS);
    input PAD;
    output Y;
    inout VSS;

    rtran isolation (PAD, Y);
endmodule
