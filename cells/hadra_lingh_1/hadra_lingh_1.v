// hadra_lingh_1 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_lingh_1 (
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

    // path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl
    specify
        (A1 => H) = (278.6470, 250.8810);
        (A2 => H) = (296.2820, 296.8470);
        (B1 => H) = (267.0490, 256.9980);
        (B2 => H) = (283.9630, 291.0300);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
