// Specify delay testbench

`timescale 1ns / 1ps
`default_nettype none

module views_specify_tb;

    reg  a;
    reg  b;
    wire x;

    hadra_xor2_2 gate (.X(x), .A(a), .B(b));

    // print each change of X
    always @(x)
        $display("views_specify_tb: X = %b at %0.3f ns", x, $realtime);

    // raise A at 1000 ns with B low
    initial begin
        a = 0;
        b = 0;
        #1000 a = 1;
        #2000 $finish;
    end

endmodule

`default_nettype wire
