// two assigns to X

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_two_assigns (
    output wire X,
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

    assign X = A ^ B;
    assign X = A & B;

endmodule
`endcelldefine

`default_nettype wire
