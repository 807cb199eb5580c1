# Valency-3 topology study

This run compares the circuits for the two valency-3 cells, hadra_r3_1 (R = RTOP | RMID | QFLEX & RBOT) and hadra_rq3_1 (the same R and Q = QTOP & QMID & (RFLEX | QBOT)). These are the recursions of Jackson Adders, slide 19 (Jackson Recursions), and slide 20 (Valency-3 Circuits) shows a compound gate and a simpler gate implementation of each. The candidate circuits of each function are drawn as schematics at equal total width. Each holds 2.52 um of nfet_01v8_lvt and 4.80 um of pull-up, spread evenly over its devices. The ten-device forms therefore have nfets of 0.504 um and pull-ups of 0.96 um, and the twelve-device forms have nfets of 0.42 um and pfets of 0.80 um, as in the initial-stage study (runs/initial_stage_topology.md).

hadra_r3_1 and hadra_rq3_1 are not drawn yet. Sign-off simulates a deck only if it holds a listed cell, so the extracted hadra_lingh_1 and hadra_hypq_1 run beside the candidates as reference rows, through the initial-stage study's walks.

| circuit | devices |
|---|---|
| R: AOI211 into an inverter (the plan's default form) | 10 |
| R: NAND2(NOR2(RTOP, RMID), NAND2(QFLEX, RBOT)) | 12 |
| Q: OAI211 into an inverter (the plan's default form) | 10 |
| Q: NOR2(NAND2(QTOP, QMID), NOR2(RFLEX, QBOT)) | 12 |
| hadra_lingh_1, extracted (reference) | AOI22 into an inverter, as drawn and sized |
| hadra_hypq_1, extracted (reference) | OAI22 into an inverter, as drawn and sized |

The AOI211's pull-up runs from VPWR through RTOP and RMID to QFLEX and RBOT in parallel at RN. Its pull-down has the RBOT nfet at RN and QFLEX at VGND. The OAI211 is its mirror, with the pull-down running from VGND through QTOP and QMID to RFLEX and QBOT in parallel at QN.

## The walk

benches/valency3_topology.sp steps the inputs one at a time with a 50 ns (20 % to 80 %) ramp and a load on the output. Every step moves the output, and after every step each stage that switches pulls through a single path.

| step | R circuits: input | RTOP RMID QFLEX RBOT after | R | Q circuits: input | QTOP QMID RFLEX QBOT after | Q |
|---|---|---|---|---|---|---|
| start | | 0001 | 0 | | 1110 | 1 |
| 1 | QFLEX+ | 0011 | 1 | RFLEX- | 1100 | 0 |
| 2 | RBOT- | 0010 | 0 | QBOT+ | 1101 | 1 |
| 3 | RBOT+ | 0011 | 1 | QBOT- | 1100 | 0 |
| 4 | QFLEX- | 0001 | 0 | RFLEX+ | 1110 | 1 |
| 5 | RTOP+ | 1001 | 1 | QTOP- | 0110 | 0 |
| 6 | RTOP- | 0001 | 0 | QTOP+ | 1110 | 1 |
| 7 | RMID+ | 0101 | 1 | QMID- | 1010 | 0 |
| 8 | RMID- | 0001 | 0 | QMID+ | 1110 | 1 |

QFLEX and RBOT each move R with the other high and RTOP and RMID low. RTOP and RMID each move R with the other low and exactly one of QFLEX and RBOT high, so one pfet of the parallel pair conducts in the AOI211's pull-up and the NAND2 of the two-level form holds its output high through one pfet. The Q walk is the mirror. Delay is the worst of the eight output edges at 50 % of the supply. Energy is the charge drawn from the circuit's supply over the whole run times the supply, per output edge. The run lasts eleven steps, the length of the reference Q walk, and every row counts all eleven. J is the product of delay and energy.

## Results

| corner | load | circuit | delay (ns) | energy (fJ) | J (fJ ns) |
|---|---|---|---|---|---|
| tt, 25 C | 4 fF | R: AOI211, inverter | 212.4 | 1.024 | 217.6 |
| tt, 25 C | 4 fF | R: NAND2 of NOR2 and NAND2 | 162.9 | 0.904 | 147.2 |
| tt, 25 C | 4 fF | Q: OAI211, inverter | 183.7 | 1.052 | 193.2 |
| tt, 25 C | 4 fF | Q: NOR2 of NAND2 and NOR2 | 160.2 | 0.921 | 147.5 |
| tt, 25 C | 4 fF | hadra_lingh_1, extracted | 246.0 | 1.305 | 321.1 |
| tt, 25 C | 4 fF | hadra_hypq_1, extracted | 250.3 | 1.350 | 337.8 |
| tt, 25 C | 8 fF | R: AOI211, inverter | 234.9 | 1.528 | 359.1 |
| tt, 25 C | 8 fF | R: NAND2 of NOR2 and NAND2 | 222.7 | 1.406 | 313.0 |
| tt, 25 C | 8 fF | Q: OAI211, inverter | 212.2 | 1.556 | 330.2 |
| tt, 25 C | 8 fF | Q: NOR2 of NAND2 and NOR2 | 225.3 | 1.423 | 320.6 |
| tt, 25 C | 8 fF | hadra_lingh_1, extracted | 276.3 | 1.809 | 499.8 |
| tt, 25 C | 8 fF | hadra_hypq_1, extracted | 292.6 | 1.853 | 542.4 |
| ss, -40 C | 4 fF | R: AOI211, inverter | 18566 | 0.969 | 17987 |
| ss, -40 C | 4 fF | R: NAND2 of NOR2 and NAND2 | 14005 | 0.854 | 11963 |
| ss, -40 C | 4 fF | Q: OAI211, inverter | 13776 | 0.978 | 13468 |
| ss, -40 C | 4 fF | Q: NOR2 of NAND2 and NOR2 | 13564 | 0.853 | 11566 |
| ss, -40 C | 4 fF | hadra_lingh_1, extracted | 22310 | 1.244 | 27744 |
| ss, -40 C | 4 fF | hadra_hypq_1, extracted | 21586 | 1.282 | 27674 |
| ss, -40 C | 8 fF | R: AOI211, inverter | 20314 | 1.471 | 29874 |
| ss, -40 C | 8 fF | R: NAND2 of NOR2 and NAND2 | 20477 | 1.355 | 27740 |
| ss, -40 C | 8 fF | Q: OAI211, inverter | 16931 | 1.480 | 25050 |
| ss, -40 C | 8 fF | Q: NOR2 of NAND2 and NOR2 | 20673 | 1.353 | 27973 |
| ss, -40 C | 8 fF | hadra_lingh_1, extracted | 25176 | 1.745 | 43942 |
| ss, -40 C | 8 fF | hadra_hypq_1, extracted | 26590 | 1.784 | 47433 |

For R the two-level form has the lower J everywhere. It is 32 % lower into 4 fF at tt and 33 % lower at ss. Into 8 fF, the load of a fanout of two with wire, it is 13 % lower at tt and 7 % lower at ss. The AOI211's worst edge is R falling after RTOP falls, where RN rises through the three-high pull-up (212.4 ns at tt into 4 fF, against 127.9 ns for its worst rise). At ss into 8 fF the two forms have the same delay within 0.8 %, and the two-level form's lead there is its 7.9 % lower energy.

For Q the two-level form leads into 4 fF, with 24 % lower J at tt and 14 % lower at ss. Into 8 fF it drives the load through the output NOR2's two-high pfet stack. Its J is then 3 % lower at tt and 12 % higher at ss, where the OAI211 and inverter is 18 % faster.

The reference rows repeat the initial-stage study's figures for the same cells to the printed digit at tt, and within 0.03 % at ss into 4 fF, so the deck drives and measures as that study did.

## Fit in the cell's sites

The lvtn keep-out holds the centres of nfet_01v8_lvt gates to x = 0.595 to 1.705 um in a five-site cell (1.11 um) and to x = 0.595 to 4.465 um in an eleven-site cell (3.87 um), in each half. From the values in layout/rules.tcl, neighbouring gates sit 0.36 um apart across an uncontacted series node, 0.43 um across a contact (the drawn cells use 0.475 um) and 0.95 um across a diffusion break. A pfet row has no keep-out, but its diffusion stays 0.135 um inside the cell edge, which holds its gate centres to x = 0.475 to 1.825 um (1.35 um) in five sites. Nets cross the VPWR rail only on poly.

| form | 5 sites (hadra_r3_1) | 11 sites (hadra_rq3_1) |
|---|---|---|
| R: AOI211, inverter | fits, with the columns of hadra_lingh_1 | fits |
| R: NAND2 of NOR2 and NAND2 | does not fit | fits by count, not drawn |
| Q: OAI211, inverter | not needed | fits |
| Q: NOR2 of NAND2 and NOR2 | not needed | fits by count, not drawn |

The AOI211 and inverter take the floorplan of hadra_lingh_1. The lower half holds the inverter, RTOP and RMID in one nfet and one pfet diffusion (R, INV, VGND, RTOP, RN, RMID, VGND over R, INV, VPWR, RTOP, P1, RMID, P2), three columns 0.86 to 0.95 um apart end to end. The upper half holds QFLEX and RBOT (VGND, QFLEX, S, RBOT, RN over P2, QFLEX, RN, RBOT, P2). RN crosses the rail on the inverter column and P2 on a gateless jumper, as HN and P do in hadra_lingh_1. The OAI211 and inverter are the mirror and fit the other five sites of hadra_rq3_1.

The two-level R does not fit five sites. Four nfets in one half need 1.15 um or more, since the form has no series stack over two high, so each half holds three nfets in one diffusion. The output NAND2's two nfets share their series node and sit in one half, and its third nfet must share VGND with them, so it is a NOR2 nfet. The NOR2's two pfets are in series, so the one at the output end touches neither VPWR nor the other pfets' nets in its half (R, or the NAND2's output). It needs a diffusion of its own, and that half's pfets span at least 0.43 + 0.95 = 1.38 um against the 1.35 um of a five-site row. A third net, the NOR2's series node, would also have to cross the rail. In eleven sites both twelve-device forms side by side need about 2.7 um of nfet gate centres in a half (three gates of each part and a break between the parts) against 3.87 um, and about 3.7 um of pfet gate centres against 4.11 um, so they fit by this count. No layout was drawn to confirm it, and each would cross the rail with three nets instead of two.

## Choice

hadra_r3_1 takes the AOI211 and inverter. The two-level R has the lower J at both corners and both loads, but it does not fit the five sites of the area cap.

hadra_rq3_1 takes the OAI211 and inverter for Q. Into 8 fF it has 10 % lower J than the two-level Q at ss and is within 3 % at tt, and the two-level Q leads only into 4 fF.

For R in hadra_rq3_1 the simulation shows the two-level form to be the better circuit at equal width, by 13 % in J at tt and 7 % at ss into 8 fF, and it would fit eleven sites by the count above. The recommendation is the AOI211 and inverter there too, so that hadra_rq3_1 places the R part drawn for hadra_r3_1. At ss into 8 fF the gain is energy alone, and the sizing loop and layout moved the initial-stage cells by more than that (they are 51 to 62 % slower than their schematics at tt into 4 fF). The three-high stacks here also carry the same width as every other device, which the sizing loop is free to change. If the adder needs the energy, the two-level R is the form to draw for hadra_rq3_1 alone, once a layout shows that it fits.

## Cross-check

The energy per output edge was checked against a hand calculation. Each walk has four output rises, so from 4 fF to 8 fF the charge drawn over the run should grow by 4 x 4 fF x 0.5 V = 8.0 fC.

| circuit | tt, growth (fC) | ss, growth (fC) |
|---|---|---|
| R: AOI211, inverter | 8.06 | 8.03 |
| R: NAND2 of NOR2 and NAND2 | 8.03 | 8.01 |
| Q: OAI211, inverter | 8.06 | 8.03 |
| Q: NOR2 of NAND2 and NOR2 | 8.03 | 8.01 |
| hadra_lingh_1, extracted | 8.06 | 8.03 |
| hadra_hypq_1, extracted | 8.06 | 8.03 |

At tt the AOI211 and inverter draws 16.39 fC into 4 fF and 24.45 fC into 8 fF, which is 0.504 fJ more per edge against the 0.500 fJ of C V^2 / 2. A factor of 2 in the energy, or a charge counted on both edges, would show as 4 or 16 fC.

## Commands

Each row comes from one run, on the netlists that sign-off extracts, on the working copy of the commit that added this file, with the sized cells:

    signoff sim signoff/hadra.toml valency3_topology --corner tt
    signoff sim signoff/hadra.toml valency3_topology --corner tt --at cl=8f
    signoff sim signoff/hadra.toml valency3_topology --corner ss --at step=400u
    signoff sim signoff/hadra.toml valency3_topology --corner ss --at step=400u --at cl=8f

The step is 400 us at ss because the delays there reach 27 us. Every run printed all 72 of the deck's measures. Each run prints its first figures and leaves its deck and ngspice log in build/signoff/hadra.sim.valency3_topology/, which the next run empties.
