// two buffers of one input

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module char_pair (
    output wire X,
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign X = A;
    assign Y = A;

endmodule
`endcelldefine

`default_nettype wire
