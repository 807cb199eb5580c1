// Sampler slice with a hadra tap in its netlist

`timescale 1ns / 1ps
`default_nettype none

module sampler (
    input  wire [1:0] a,
    output wire       p
);

    hadra_xor2_1 x0 (.X(p), .A(a[0]), .B(a[1]));
    hadra_tap_1 t0 ();

endmodule

`default_nettype wire
