// two-output valency-3 model, Q over two lines

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module function_rq3 (
    output wire R,
    output wire Q,
    input  wire RTOP, RMID, RBOT, QFLEX,
    input  wire QTOP, QMID, QBOT, RFLEX
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign R = RTOP | RMID | QFLEX & RBOT;
    assign Q = QTOP & QMID
             & (RFLEX | QBOT);

endmodule
`endcelldefine

`default_nettype wire
