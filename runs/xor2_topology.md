# XOR2 topology study

This run chose the circuit of hadra_xor2_1. Both candidate circuits of X = A ^ B are drawn as schematics with every nfet_01v8_lvt at 0.42 um and every pfet_01v8 at 1.00 um, and the extracted hadra_xor2_1 runs beside them. benches/xor2_topology.sp steps the inputs through 00, 10, 11, 01, 00, 01, 11, 10, 00, so that each input rises and falls with the other input at either level, with a 50 ns (20 % to 80 %) ramp and a load on X.

| circuit | devices |
|---|---|
| NAND2, OAI21, inverter (the plan's default form) | 12 |
| NOR2 into AOI21 | 10 |
| hadra_xor2_1, extracted | NOR2 into AOI21, as drawn |

Delay is the worst of the eight input-to-X delays at 50 % of the supply. Energy is the charge drawn from VPWR over the sequence times VPWR, per output edge. J is their product.

## Results

| corner | load | circuit | delay (ns) | energy (fJ) | J (fJ ns) |
|---|---|---|---|---|---|
| tt, 25 C | 4 fF | NAND2, OAI21, inverter | 168.8 | 1.106 | 186.7 |
| tt, 25 C | 4 fF | NOR2 into AOI21 | 135.0 | 0.829 | 112.0 |
| tt, 25 C | 4 fF | hadra_xor2_1, extracted | 186.9 | 1.088 | 203.4 |
| tt, 25 C | 8 fF | NAND2, OAI21, inverter | 196.5 | 1.609 | 316.2 |
| tt, 25 C | 8 fF | NOR2 into AOI21 | 197.2 | 1.330 | 262.2 |
| tt, 25 C | 8 fF | hadra_xor2_1, extracted | 226.7 | 1.588 | 360.0 |
| ss, -40 C | 4 fF | NAND2, OAI21, inverter | 14820 | 1.038 | 15390 |
| ss, -40 C | 4 fF | NOR2 into AOI21 | 11250 | 0.783 | 8802 |
| ss, -40 C | 4 fF | hadra_xor2_1, extracted | 17190 | 1.023 | 17580 |

At equal widths the NOR2 into AOI21 has a J 40 % lower than the default form at tt into 4 fF, 17 % lower into 8 fF and 43 % lower at ss. It also fits five sites with room for fingers of unequal width, where the twelve devices of the default form fill the same width with no room at all. hadra_xor2_1 therefore uses it, and hadra_xor2_2, which needs the output inverter for its drive, uses the default form.

The drawn cell is 38 % slower and draws 31 % more energy than its schematic at tt into 4 fF, from its 4.3 fF of wiring (sign-off pex).

## Cross-check

The energy per output edge was checked against a hand calculation. From 4 fF to 8 fF the charge drawn over the sequence grows by 8.00 fC for NOR2 into AOI21 and for hadra_xor2_1 and by 8.05 fC for the default form, against 4 output rises x 4 fF x 0.5 V = 8.0 fC. A factor of 2 in the energy, or a charge counted on both edges, would show as 4 or 16 fC.

## Commands

Each row comes from one run, on the netlists that sign-off extracts:

    signoff sim signoff/hadra.toml xor2_topology --corner tt
    signoff sim signoff/hadra.toml xor2_topology --corner tt --at cl=8f
    signoff sim signoff/hadra.toml xor2_topology --corner ss --at step=400u

The step is 400 us at ss because the delays there reach 17 us. Each run prints its figures and leaves its log in build/signoff/hadra.sim.xor2_topology/.
