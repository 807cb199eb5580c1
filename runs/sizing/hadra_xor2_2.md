# Sizing of hadra_xor2_2

hadra_xor2_2 is a NAND2 (N1 = !(A & B)) into an OAI21 (XN = !((A | B) & N1)) and an output inverter of two fingers, twelve device groups. The loop searched it with `make size CELL=hadra_xor2_2` on the settings of sizing/hadra_xor2_2.tcl, 60 evaluations for each flavour pattern, and wrote runs/sizing/hadra_xor2_2.csv and cells/hadra_xor2_2/sizes.tcl from row 45. The run took 1779 s on 8 cores, against the 0.47 core-hours that the loop stated before it started for two patterns. Each candidate also ran the drive bench at tt and ss, which made it about three times as long as a hadra_xor2_1 candidate.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 60 candidates: 53 feasible and 7 refused before painting, each with a finger under 0.42 um |
| lvt_oai21_stack | oai_a_p, oai_b_p | refused by the screen: with A = 0 and B = 1, X sits at 0.000 V at fs and -40 C where it should be high |

Before the search the loop measured the committed hadra_xor2_1 with the drive bench: load slopes of 18.22 (rise) and 12.91 ns/fF (fall) at tt, and 1885 and 1208 ns/fF at ss. Every feasible candidate's worst ratio to these lay between 0.249 and 0.278, so the drive bound of 0.5 refused none. The narrowest output inverter that the bounds allow (0.84 um nfet, 1.01 um pfet, in two fingers each) also passed it.

## Result

The first vector of hadra_xor2_2, set from the device table before the loop existed, and the loop's start and best at tt into 4 fF, each input driven through the minimum inverter. The first vector's figures come from the loop's own bench on that vector.

| vector | D (ns) | E (fJ) | J (fJ ns) | drive ratio | area (um2) |
|---|---|---|---|---|---|
| first | 327.7 | 2.093 | 706.1 | 0.280 | 17.52 |
| start of the search (row 1) | 312.0 | 2.088 | 669.6 | 0.261 | 17.52 |
| best (row 45) | 291.4 | 1.978 | 591.3 | 0.274 | 17.52 |

| group | first (um) | best (um) |
|---|---|---|
| nand_a_n, nand_b_n | 0.42, 0.42 | 0.46, 0.42 |
| nand_a_p, nand_b_p | 0.55, 0.55 | 0.57, 0.60 |
| oai_a_n, oai_b_n, oai_c_n | 0.42, 0.42, 0.42 | 0.46, 0.45, 0.47 |
| oai_a_p, oai_b_p, oai_c_p | 1.00, 1.00, 0.60 | 0.81, 0.50, 0.58 |
| inv_n (two fingers) | 0.84 | 0.86 |
| inv_p (two fingers) | 2.00 | 1.44 |

J is 16 % under the first vector's and 12 % under the start's. The search narrowed the OAI21's series pull-ups and the output pfet, whose gate load slowed the OAI21 more than its current sped up X into 4 fF. The last candidates still lowered J (596.5 fJ ns at row 60), so a longer run may find a lower point.

Through the loop's bench the best has a pin delay of 239.9 ns, leakage of 8.72 pW and noise margins of 0.198 V at tt and 0.213 V at ss.

## Kit bench after sizing

`make kit` (benches/kit.tcl) on the sized cell, beside sky130_fd_sc_hd__xor2_2 from the kit's SPICE netlist, both at 0.5 V into 4 fF with a straight input ramp (50 ns at tt, 5 us at ss). The ratio is hadra_xor2_2 over the kit cell. The kit cell does not switch at ss.

| figure | tt, 25 C | ratio at tt | ss, -40 C | ratio at ss |
|---|---|---|---|---|
| worst delay (ns) | 247.3 | 0.113 | 24708 | kit does not switch |
| energy per output transition (fJ) | 1.614 | 2.16 | 1.561 | kit does not switch |
| leakage (pW) | 8.722 | 107 | 0.000685 | 0.0156 |
| input capacitance (fF) | 2.314 | 0.305 | 2.233 | 0.546 |
| area (um2) | 17.52 | 1.08 | 17.52 | 1.08 |

Before sizing the same bench gave 281.1 ns, 1.770 fJ and 9.355 pW at tt (runs/kit_xor2.md), so the loop made the cell 12 % faster and 9 % cheaper per transition. At tt it is 8.8 times as fast as the kit cell at 1.08 times its area.

## Commands

    make size CELL=hadra_xor2_2
    make resim CELL=hadra_xor2_2
