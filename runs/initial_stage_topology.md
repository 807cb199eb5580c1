# Initial-stage topology study

This run chose the circuits of hadra_lingh_1 (H = A2 & B2 | A1 & B1) and hadra_hypq_1 (Q = (A2 | B2) & (A1 | B1)). The candidate circuits of each function are drawn as schematics at equal total width: each holds 2.52 um of nfet_01v8_lvt and 4.80 um of pull-up, spread evenly over its devices. The ten-device forms therefore have nfets of 0.504 um and pull-ups of 0.96 um, and the twelve-device forms nfets of 0.42 um and pfets of 0.80 um. The extracted cells, as the sizing loop left them (runs/sizing/), run beside them.

| circuit | devices |
|---|---|
| H: AOI22 into an inverter (the plan's default form) | 10 |
| H: NAND2(NAND2(A2, B2), NAND2(A1, B1)) | 12 |
| hadra_lingh_1, extracted | AOI22 into an inverter, as drawn and sized |
| Q: OAI22 into an inverter (the plan's default form) | 10 |
| Q: the same with pfet_01v8_lvt at L = 0.35 um in both two-high stacks | 10 |
| Q: NOR2(NOR2(A2, B2), NOR2(A1, B1)) | 12 |
| hadra_hypq_1, extracted | OAI22 into an inverter, as drawn and sized |

benches/initial_stage_topology.sp steps the inputs one at a time with a 50 ns (20 % to 80 %) ramp and a load on the output. The H circuits walk from A2 B2 A1 B1 = 0110 through A2+, B2-, B2+, A2-, B1+, A1-, A1+ and B1-, so each input rises and falls with its partner high and one input of the other pair high, the states in which a single path pulls. The Q circuits walk from 0010 through A2+, A2-, B2+, B2-, A1-, A2+, A1+, A1-, B1+ and B1-, so each input moves Q with its partner low and one input of the other pair high. Delay is the worst of the eight output edges at 50 % of the supply. Energy is the charge drawn from the circuit's supply over the whole walk times the supply, per output edge. J is their product.

## Results

| corner | load | circuit | delay (ns) | energy (fJ) | J (fJ ns) |
|---|---|---|---|---|---|
| tt, 25 C | 4 fF | H: AOI22, inverter | 151.7 | 1.012 | 153.5 |
| tt, 25 C | 4 fF | H: NAND2 into NAND2 | 140.4 | 0.908 | 127.5 |
| tt, 25 C | 4 fF | hadra_lingh_1, extracted | 246.0 | 1.305 | 321.1 |
| tt, 25 C | 4 fF | Q: OAI22, inverter | 165.6 | 1.047 | 173.4 |
| tt, 25 C | 4 fF | Q: OAI22 with lvt stacks, inverter | 172.2 | 2.896 | 498.8 |
| tt, 25 C | 4 fF | Q: NOR2 into NOR2 | 145.1 | 0.961 | 139.5 |
| tt, 25 C | 4 fF | hadra_hypq_1, extracted | 250.3 | 1.350 | 337.8 |
| tt, 25 C | 8 fF | H: AOI22, inverter | 172.2 | 1.516 | 261.0 |
| tt, 25 C | 8 fF | H: NAND2 into NAND2 | 200.1 | 1.410 | 282.1 |
| tt, 25 C | 8 fF | hadra_lingh_1, extracted | 276.3 | 1.809 | 499.8 |
| tt, 25 C | 8 fF | Q: OAI22, inverter | 187.3 | 1.551 | 290.4 |
| tt, 25 C | 8 fF | Q: OAI22 with lvt stacks, inverter | 201.6 | 3.399 | 685.2 |
| tt, 25 C | 8 fF | Q: NOR2 into NOR2 | 210.3 | 1.464 | 307.8 |
| tt, 25 C | 8 fF | hadra_hypq_1, extracted | 292.6 | 1.853 | 542.4 |
| ss, -40 C | 4 fF | H: AOI22, inverter | 12244 | 0.952 | 11656 |
| ss, -40 C | 4 fF | H: NAND2 into NAND2 | 11506 | 0.854 | 9831 |
| ss, -40 C | 4 fF | hadra_lingh_1, extracted | 22309 | 1.243 | 27739 |
| ss, -40 C | 4 fF | Q: OAI22, inverter | 13326 | 0.976 | 13000 |
| ss, -40 C | 4 fF | Q: OAI22 with lvt stacks, inverter | 9849 | 1.015 | 9998 |
| ss, -40 C | 4 fF | Q: NOR2 into NOR2 | 11354 | 0.911 | 10340 |
| ss, -40 C | 4 fF | hadra_hypq_1, extracted | 21592 | 1.282 | 27678 |

Into 4 fF the two-level forms lead: J is 17 % lower for NAND2 into NAND2 than for the AOI22 and inverter at tt, and 16 % lower at ss. NOR2 into NOR2 is 20 % lower than the OAI22 and inverter at tt and ss. Into 8 fF, the load of a fanout of two with wire, the order turns, because the two-level forms drive the load from a two-high stack: the AOI22 and inverter is 7 % lower than NAND2 into NAND2, and the OAI22 and inverter 6 % lower than NOR2 into NOR2.

The pfet_01v8_lvt stacks make Q's falling edges about five times faster at tt (28 to 31 ns against 140 to 166 ns), but the 0.35 um gates load QN, so the rising edges are slower and the worst delay is 4 % longer. The stacks' leakage almost triples the energy per edge at tt. At ss they are 26 % faster. The sizing loop's full-rail screen refused every lvt pattern of both cells (runs/sizing/), so this form is not available to the library.

Both cells use the compound gate and inverter. The choice rests on the area cap as much as on J. The twelve-device forms do not fit five sites. Their output NAND2 (NOR2) has two stacked devices whose gates come from different halves, so one half must hold a separate diffusion for one of them beside a first-level gate pair. With contacted slots, a diffusion break and a neighbouring gate pair, the nfet gates of that half span at least 1.38 um, while the lvtn keep-out leaves 1.11 um for nfet_01v8_lvt gates in a five-site cell (x = 0.595 to 1.705 um). The compound gate and inverter fit, with the inverter sharing a rail slot in the lower half, and they are the faster form at the larger load that a block puts on the output. If a later drive of these functions needs more speed into a light load, the two-level forms are worth drawing at six sites.

The drawn cells are 62 % (hadra_lingh_1) and 51 % (hadra_hypq_1) slower than their schematics at tt into 4 fF. The sizing loop gave them narrower pull-ups than the schematic's 0.96 um, among them an output inverter pfet of 0.43 um in both, because its J counts leakage and the input inverters' energy, and the drawn cells carry 1.3 to 1.4 fJ per edge against 1.0 fJ.

## Cross-check

The energy per output edge was checked against a hand calculation. From 4 fF to 8 fF the charge drawn over the walk grows by 8.06 fC for the AOI22 and inverter, 8.03 fC for NAND2 into NAND2, 8.06 fC for the OAI22 and inverter and 8.06 fC for both extracted cells, against 4 output rises x 4 fF x 0.5 V = 8.0 fC. A factor of 2 in the energy, or a charge counted on both edges, would show as 4 or 16 fC.

## Commands

Each row comes from one run, on the netlists that sign-off extracts, on the working copy of the commit that added this file, with the sized cells:

    signoff sim signoff/hadra.toml initial_stage_topology --corner tt
    signoff sim signoff/hadra.toml initial_stage_topology --corner tt --at cl=8f
    signoff sim signoff/hadra.toml initial_stage_topology --corner ss --at step=400u

The step is 400 us at ss because the delays there reach 22 us. Each run prints its first figures and leaves its deck and ngspice log in build/signoff/hadra.sim.initial_stage_topology/.
