// hadra_rq3_1 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_rq3_1 (
    output wire Q,
    output wire R,
    input  wire QBOT,
    input  wire QFLEX,
    input  wire QMID,
    input  wire QTOP,
    input  wire RBOT,
    input  wire RFLEX,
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
    assign Q = QTOP & QMID & (RFLEX | QBOT);

    // path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl
    specify
        (QBOT => Q) = (297.0540, 253.6800);
        (QMID => Q) = (291.0120, 215.0860);
        (QTOP => Q) = (275.2230, 209.9960);
        (RFLEX => Q) = (314.6390, 274.5800);
        (QFLEX => R) = (206.4540, 281.4110);
        (RBOT => R) = (217.1770, 294.9850);
        (RMID => R) = (187.7960, 362.9530);
        (RTOP => R) = (190.6680, 383.3740);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
