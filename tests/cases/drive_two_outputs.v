// two outputs over three inputs

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module drive_two_outputs (
    output wire R,
    output wire Q,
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

    assign R = A | B;
    assign Q = B & C;

endmodule
`endcelldefine

`default_nettype wire
