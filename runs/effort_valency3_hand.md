# Logical effort of hadra_r3_1 and hadra_rq3_1 against a hand calculation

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

Slide 21 of Jackson Adders (Logical Effort of Valency-3) gives the generate output of the compound RQ cell G = 2.67 and P = 4.33, and of the simpler one G = 2.22 and P = 4. hadra_r3_1's greatest g is 2.33 (RTOP), between the two. Its p of 22.6 to 26.1 is not comparable with the slide's: it holds the 20 ns input ramp and two stages at 0.5 V, in units of a reference inverter whose own p is 2.38 at the same ramp.

## The propagate output of hadra_rq3_1

Q comes from an OAI211 into the output inverter inv_q, so g = Cpin / Cref x D with D from inv_q's committed widths, wn = 0.46 um and wp = 0.80 um: D = (8.019 x 0.84 / 0.80 + 6.807 x 0.42 / 0.46) / 14.83 = 0.987. The measured g are the Q rows of runs/effort_valency3.md, and the hand figures come from the pins' capacitance in the committed typical Liberty and the reference inverter measured in the same test file (effort-5.1 to 5.4, `tclsh tests/all.tcl tests effort.test`, on the commit that added hadra_rq3_1).

| pin | g from capacitance | g measured | measured over the capacitance figure |
|---|---|---|---|
| QTOP | 1.327 | 1.37 | +3.2 % |
| QMID | 1.163 | 1.20 | +3.2 % |
| RFLEX | 1.375 | 1.46 | +6.2 % |
| QBOT | 1.356 | 1.43 | +5.5 % |

Each lies within the 8 % of effort-5.1, a g twice or half the measured one of QTOP falls outside it (effort-5.2), and QMID and RFLEX, 18 % apart, cannot be taken one for the other in either order (effort-5.3). Against slide 21, hadra_rq3_1's greatest g to Q is 1.46, under the 1.67 of the PG column and the 2.77 and 3.33 of the RQ columns, because its output inverter drives about as hard as the reference inverter (D = 0.987) and its Q pins carry 1.3 to 1.5 fF against the reference's 1.1 fF; its p of 22 to 28 is not comparable with the slide's, for the reason given above.
