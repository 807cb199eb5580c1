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
        (A1 => H) = (262.2310, 238.2540);
        (A2 => H) = (279.9520, 282.2850);
        (B1 => H) = (251.8980, 244.1130);
        (B2 => H) = (268.7440, 276.3930);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
