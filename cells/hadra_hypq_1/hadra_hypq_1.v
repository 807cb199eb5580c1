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
        (A1 => Q) = (254.9330, 278.4140);
        (A2 => Q) = (286.4370, 284.6720);
        (B1 => Q) = (248.5990, 263.8460);
        (B2 => Q) = (272.0500, 265.9260);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
