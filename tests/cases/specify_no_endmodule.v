// a model that stops before endmodule

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module specify_no_endmodule (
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
