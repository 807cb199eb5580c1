// AND-OR model with specify delays

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_lingh (
    output wire H,
    input  wire A1,
    input  wire A2,
    input  wire B1,
    input  wire B2
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign H = A2 & B2 | A1 & B1;

    specify
        (A1 => H) = (0.2, 0.2);
        (A2 => H) = (0.2, 0.2);
        (B1 => H) = (0.2, 0.2);
        (B2 => H) = (0.2, 0.2);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
