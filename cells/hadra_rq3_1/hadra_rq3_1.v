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
endmodule
`endcelldefine

`default_nettype wire
