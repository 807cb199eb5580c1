// hadra_hypq_1 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_hypq_1 (
    output wire Q,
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

    assign Q = (A2 | B2) & (A1 | B1);

    // path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl
    specify
        (A1 => Q) = (270.0940, 291.9620);
        (A2 => Q) = (303.4750, 298.3810);
        (B1 => Q) = (263.6640, 275.9090);
        (B2 => Q) = (289.1360, 277.8600);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
