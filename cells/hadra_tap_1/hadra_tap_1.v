// hadra_tap_1 functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module hadra_tap_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);
endmodule
`endcelldefine

`default_nettype wire
