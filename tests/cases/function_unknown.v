// an assign naming C, which is no port

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_unknown (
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

    assign X = A ^ C;

endmodule
`endcelldefine

`default_nettype wire
