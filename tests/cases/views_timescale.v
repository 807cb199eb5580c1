// Module with a timescale

`timescale 1ns / 1ps
`default_nettype none

module views_timed (
    input  wire a,
    output wire y
);

    assign y = !a;

endmodule
