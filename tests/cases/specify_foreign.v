// a model whose specify block was not written by char/specify.tcl

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module specify_foreign (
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
        (B => X) = (0.2, 0.2);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
