// a buffer and an AND sharing an input

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module char_buffer_and (
    output wire X,
    output wire Y,
    input  wire A,
    input  wire B
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign X = A;
    assign Y = A & B;

endmodule
`endcelldefine

`default_nettype wire
