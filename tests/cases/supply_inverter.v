// supply_inverter functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module supply_inverter (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    assign Y = ~A;

endmodule
`endcelldefine

`default_nettype wire
