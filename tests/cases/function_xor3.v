// three-input XOR model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_xor3 (
    output wire X,
    input  wire A,
    input  wire B,
    input  wire C
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign X = A ^ B ^ C;

endmodule
`endcelldefine

`default_nettype wire
