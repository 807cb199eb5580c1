// sum select model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_ssel (
    output wire S,
    input  wire H,
    input  wire X,
    input  wire P
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign S = H ? (X ^ P) : X;

endmodule
`endcelldefine

`default_nettype wire
