// Sampler parity testbench

`timescale 1ns / 1ps
`default_nettype none

module sampler_tb;

    reg  [15:0] a;
    wire        p;
    integer     vector;
    integer     wrong;

    sampler dut (.a(a), .p(p));

    // Apply every input vector and compare p with the parity of a
    initial begin
        wrong = 0;
        for (vector = 0; vector < 65536; vector = vector + 1) begin
            a = vector;
            #2000;
            if (p !== ^a) begin
                if (wrong < 4)
                    $display("sampler_tb: a = %h gives p = %b", a, p);
                wrong = wrong + 1;
            end
        end
        $display("sampler_tb: %0d vectors, %0d wrong", vector, wrong);
        $finish;
    end

endmodule

`default_nettype wire
