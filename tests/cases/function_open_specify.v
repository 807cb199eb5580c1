// a specify block left open

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_open_specify (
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

    specify
        (A => X) = (0.2, 0.2);

endmodule
`endcelldefine

`default_nettype wire
