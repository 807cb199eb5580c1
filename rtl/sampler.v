// hadra sampler block

`default_nettype none

// Parity of eight inputs through one level of hadra_xor2_1 and two of
// hadra_xor2_2, with two hadra_tap_1 that the floorplan sets beside
// logic cells
module sampler (
    input  wire [7:0] a,
    output wire       p
);

    wire [3:0] first;
    wire [1:0] second;

    // first level
    hadra_xor2_1 x0 (.X(first[0]), .A(a[0]), .B(a[1]));
    hadra_xor2_1 x1 (.X(first[1]), .A(a[2]), .B(a[3]));
    hadra_xor2_1 x2 (.X(first[2]), .A(a[4]), .B(a[5]));
    hadra_xor2_1 x3 (.X(first[3]), .A(a[6]), .B(a[7]));

    // second level
    hadra_xor2_2 y0 (.X(second[0]), .A(first[0]), .B(first[1]));
    hadra_xor2_2 y1 (.X(second[1]), .A(first[2]), .B(first[3]));

    // output
    hadra_xor2_2 z0 (.X(p), .A(second[0]), .B(second[1]));

    // taps
    hadra_tap_1 t0 ();
    hadra_tap_1 t1 ();

endmodule

`default_nettype wire
