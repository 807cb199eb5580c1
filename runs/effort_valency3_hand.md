# Logical effort of hadra_r3_1 against a hand calculation

runs/effort_valency3.md gives the logical effort g of each pin of hadra_r3_1 from `tclsh benches/effort.tcl`, as the slope of the pin's mean delay against electrical effort over that of the reference inverter. This page compares those figures with g worked out by hand, once from the gate widths and once from the pins' capacitance. The figures come from `tclsh tests/all.tcl tests effort.test` (effort-4.1 to 4.5) on the commit that added this page.

## The calculation

hadra_r3_1 is an AOI211 into an output inverter, so only the inverter sees the load, and g = Cpin / Cref x D. Cref is the reference inverter's input capacitance and D the reference's slope per unit of the output inverter's drive, D = (s_rise x 0.84 / wp + s_fall x 0.42 / wn) / (s_rise + s_fall). The reference inverter (nfet_01v8_lvt 0.42 um, pfet_01v8 0.84 um) rises at 8.019 ns and falls at 6.807 ns per unit of h, and the committed output inverter has wn = 0.44 um and wp = 0.42 um, so D = (16.04 + 6.50) / 14.83 = 1.520.

| pin | gate width (um) | g from widths, width / 1.26 um x D | Liberty capacitance (fF) | g from capacitance, C / 1.105 fF x D | g measured | measured over the capacitance figure |
|---|---|---|---|---|---|---|
| RTOP | 0.42 + 0.95 | 1.65 | 1.607 | 2.21 | 2.33 | +5.3 % |
| RMID | 0.42 + 0.91 | 1.60 | 1.540 | 2.12 | 2.22 | +4.9 % |
| QFLEX | 0.48 + 0.47 | 1.15 | 1.359 | 1.87 | 1.94 | +3.7 % |
| RBOT | 0.50 + 0.58 | 1.30 | 1.338 | 1.84 | 1.91 | +4.0 % |

## Result

The figures from the pins' capacitance lie 3.7 to 5.3 % under the measured ones, within the 8 % of effort-4.1, and a g twice or half the measured one falls outside it (effort-4.3). The figures from the gate widths lie 29 to 41 % under, because the pins carry 1.16 to 1.43 fF a um of gate width in the Liberty against the reference inverter's 0.88 fF a um in the characteriser's probe; effort-4.2 holds the measured g between one and 1.75 times them.

The upper inputs (RTOP, RMID) and the lower ones (QFLEX, RBOT) differ by 14 to 20 % in g, so the comparison tells an upper input taken for a lower one in either order (effort-4.4). RTOP and RMID lie only 4 % apart, so it cannot tell one of them for the other: effort-4.5 is a listed miss.

## Against slide 21

Slide 21 of Jackson Adders (Logical Effort of Valency-3) gives the generate output of the compound RQ cell G = 2.67 and P = 4.33, and of the simpler one G = 2.22 and P = 4. hadra_r3_1's greatest g is 2.33 (RTOP), between the two. Its p of 22.6 to 26.1 is not comparable with the slide's: it holds the 20 ns input ramp and two stages at 0.5 V, in units of a reference inverter whose own p is 2.38 at the same ramp. hadra_rq3_1, which gives the propagate output, is not in the library yet, so the propagate rows stay empty.
