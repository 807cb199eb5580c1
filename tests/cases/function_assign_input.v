// an assign to input A

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_assign_input (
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
    assign A = B;

endmodule
`endcelldefine

`default_nettype wire
