// hadra_r3_1 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_r3_1 (
    output wire R,
    input  wire QFLEX,
    input  wire RBOT,
    input  wire RMID,
    input  wire RTOP
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign R = RTOP | RMID | QFLEX & RBOT;

    // path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl
    specify
        (QFLEX => R) = (241.5380, 285.8240);
        (RBOT => R) = (252.0400, 282.4630);
        (RMID => R) = (222.7700, 347.7330);
        (RTOP => R) = (226.0780, 368.2980);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
