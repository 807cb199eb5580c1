// hadra sampler block

`timescale 1ns / 1ps
`default_nettype none

// Parity of sixteen inputs through alternate levels of hadra_xor2_1 and
// hadra_xor2_2, and the Ling pseudogenerate h and hyperpropagate q of each
// group of four inputs. Three hadra_r3_1 combine h and q over three
// groups as the Jackson recursion does, the third on the output of the
// second. Three hadra_rq3_1 take the first and second levels of the
// parity tree. The floorplan adds four hadra_tap_1
// (block/config.tcl), which have no logic, so that the netlist reads into
// OpenSTA and Yosys with the Liberty alone.
module sampler (
    input  wire [15:0] a,
    output wire        p,
    output wire [3:0]  h,
    output wire [3:0]  q,
    output wire [2:0]  r,
    output wire [2:0]  rq_r,
    output wire [2:0]  rq_q
);

    wire [7:0] first;
    wire [3:0] second;
    wire [1:0] third;

    // first level
    hadra_xor2_1 x0 (.X(first[0]), .A(a[0]),  .B(a[1]));
    hadra_xor2_1 x1 (.X(first[1]), .A(a[2]),  .B(a[3]));
    hadra_xor2_1 x2 (.X(first[2]), .A(a[4]),  .B(a[5]));
    hadra_xor2_1 x3 (.X(first[3]), .A(a[6]),  .B(a[7]));
    hadra_xor2_1 x4 (.X(first[4]), .A(a[8]),  .B(a[9]));
    hadra_xor2_1 x5 (.X(first[5]), .A(a[10]), .B(a[11]));
    hadra_xor2_1 x6 (.X(first[6]), .A(a[12]), .B(a[13]));
    hadra_xor2_1 x7 (.X(first[7]), .A(a[14]), .B(a[15]));

    // second level
    hadra_xor2_2 y0 (.X(second[0]), .A(first[0]), .B(first[1]));
    hadra_xor2_2 y1 (.X(second[1]), .A(first[2]), .B(first[3]));
    hadra_xor2_2 y2 (.X(second[2]), .A(first[4]), .B(first[5]));
    hadra_xor2_2 y3 (.X(second[3]), .A(first[6]), .B(first[7]));

    // third level
    hadra_xor2_1 u0 (.X(third[0]), .A(second[0]), .B(second[1]));
    hadra_xor2_1 u1 (.X(third[1]), .A(second[2]), .B(second[3]));

    // output
    hadra_xor2_2 z0 (.X(p), .A(third[0]), .B(third[1]));

    // initial stage of each group of four inputs
    hadra_lingh_1 g0 (.H(h[0]), .A2(a[1]),  .B2(a[0]),  .A1(a[3]),  .B1(a[2]));
    hadra_lingh_1 g1 (.H(h[1]), .A2(a[5]),  .B2(a[4]),  .A1(a[7]),  .B1(a[6]));
    hadra_lingh_1 g2 (.H(h[2]), .A2(a[9]),  .B2(a[8]),  .A1(a[11]), .B1(a[10]));
    hadra_lingh_1 g3 (.H(h[3]), .A2(a[13]), .B2(a[12]), .A1(a[15]), .B1(a[14]));
    hadra_hypq_1  k0 (.Q(q[0]), .A2(a[1]),  .B2(a[0]),  .A1(a[3]),  .B1(a[2]));
    hadra_hypq_1  k1 (.Q(q[1]), .A2(a[5]),  .B2(a[4]),  .A1(a[7]),  .B1(a[6]));
    hadra_hypq_1  k2 (.Q(q[2]), .A2(a[9]),  .B2(a[8]),  .A1(a[11]), .B1(a[10]));
    hadra_hypq_1  k3 (.Q(q[3]), .A2(a[13]), .B2(a[12]), .A1(a[15]), .B1(a[14]));

    // R of groups 3 to 1 and 2 to 0, then of all four on the second
    hadra_r3_1 r0 (.R(r[0]), .RTOP(h[3]), .RMID(h[2]), .QFLEX(q[2]), .RBOT(h[1]));
    hadra_r3_1 r1 (.R(r[1]), .RTOP(h[2]), .RMID(h[1]), .QFLEX(q[1]), .RBOT(h[0]));
    hadra_r3_1 r2 (.R(r[2]), .RTOP(h[3]), .RMID(h[2]), .QFLEX(q[2]), .RBOT(r[1]));

    // R and Q of the parity tree's first and second levels
    //
    // rq0 takes the eight nets of the first level and rq1 the four of the
    // second with four of the first; rq2 combines the outputs of rq0 with
    // the first and second levels. Each input of a hadra_rq3_1 sits on a
    // net that no other pin of that cell uses, so that the testbench tells
    // every pin apart, no net takes more than three pins, and no path runs
    // through more than three cells.
    hadra_rq3_1 rq0 (.R(rq_r[0]), .Q(rq_q[0]), .RTOP(first[0]), .RMID(first[1]), .QFLEX(first[2]),
        .RBOT(first[3]), .QTOP(first[4]), .QMID(first[5]), .RFLEX(first[6]), .QBOT(first[7]));
    hadra_rq3_1 rq1 (.R(rq_r[1]), .Q(rq_q[1]), .RTOP(second[0]), .RMID(second[1]), .QFLEX(second[2]),
        .RBOT(second[3]), .QTOP(first[0]), .QMID(first[2]), .RFLEX(first[4]), .QBOT(first[6]));
    hadra_rq3_1 rq2 (.R(rq_r[2]), .Q(rq_q[2]), .RTOP(rq_r[0]), .RMID(rq_q[0]), .QFLEX(first[1]),
        .RBOT(first[3]), .QTOP(first[5]), .QMID(first[7]), .RFLEX(second[0]), .QBOT(second[1]));

endmodule

`default_nettype wire
