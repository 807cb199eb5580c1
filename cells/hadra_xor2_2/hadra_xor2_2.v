// hadra_xor2_2 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_xor2_2 (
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

    // path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl
    specify
        (A => X) = (277.5740, 276.7510);
        (B => X) = (278.8710, 267.4530);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
