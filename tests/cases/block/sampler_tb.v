// Sampler testbench

`timescale 1ns / 1ps
`default_nettype none

module sampler_tb;

    reg  [15:0] a;
    wire        p;
    wire [3:0]  h;
    wire [3:0]  q;
    wire [2:0]  r;
    wire [2:0]  rq_r;
    wire [2:0]  rq_q;
    reg  [3:0]  h_model;
    reg  [3:0]  q_model;
    reg  [2:0]  r_model;
    reg  [2:0]  rq_r_model;
    reg  [2:0]  rq_q_model;
    reg  [7:0]  first_model;
    reg  [3:0]  second_model;
    integer     vector;
    integer     group;
    integer     wrong;

    sampler dut (.a(a), .p(p), .h(h), .q(q), .r(r), .rq_r(rq_r), .rq_q(rq_q));

    // Model h and q of each group of four inputs, R from them, and R and Q
    // of the parity tree's first and second levels
    always @* begin
        for (group = 0; group < 4; group = group + 1) begin
            h_model[group] = a[4*group+1] & a[4*group] | a[4*group+3] & a[4*group+2];
            q_model[group] = (a[4*group+1] | a[4*group]) & (a[4*group+3] | a[4*group+2]);
        end
        r_model[0] = h_model[3] | h_model[2] | q_model[2] & h_model[1];
        r_model[1] = h_model[2] | h_model[1] | q_model[1] & h_model[0];
        r_model[2] = h_model[3] | h_model[2] | q_model[2] & r_model[1];
        for (group = 0; group < 8; group = group + 1)
            first_model[group] = a[2*group] ^ a[2*group+1];
        for (group = 0; group < 4; group = group + 1)
            second_model[group] = first_model[2*group] ^ first_model[2*group+1];
        rq_r_model[0] = first_model[0] | first_model[1] | first_model[2] & first_model[3];
        rq_q_model[0] = first_model[4] & first_model[5] & (first_model[6] | first_model[7]);
        rq_r_model[1] = second_model[0] | second_model[1] | second_model[2] & second_model[3];
        rq_q_model[1] = first_model[0] & first_model[2] & (first_model[4] | first_model[6]);
        rq_r_model[2] = rq_r_model[0] | rq_q_model[0] | first_model[1] & first_model[3];
        rq_q_model[2] = first_model[5] & first_model[7] & (second_model[0] | second_model[1]);
    end

    // Apply every input vector and compare p with the parity of a, and the
    // other outputs with the model
    initial begin
        wrong = 0;
        for (vector = 0; vector < 65536; vector = vector + 1) begin
            a = vector;
            #2000;
            if (p !== ^a || h !== h_model || q !== q_model || r !== r_model
                    || rq_r !== rq_r_model || rq_q !== rq_q_model) begin
                if (wrong < 4)
                    $display("sampler_tb: a = %h gives p = %b, h = %b, q = %b, r = %b, rq_r = %b, rq_q = %b",
                        a, p, h, q, r, rq_r, rq_q);
                wrong = wrong + 1;
            end
        end
        $display("sampler_tb: %0d vectors, %0d wrong", vector, wrong);
        $finish;
    end

endmodule

`default_nettype wire
