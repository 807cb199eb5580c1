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
endmodule
`endcelldefine

`default_nettype wire
