// Module without a timescale

`default_nettype none

module views_plain (
    input  wire a,
    output wire y
);

    assign y = !a;

endmodule
