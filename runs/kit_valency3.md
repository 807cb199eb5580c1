# hadra_r3_1 beside the kit's a211o_1

hadra_r3_1 (R = RTOP | RMID | QFLEX & RBOT) is compared with sky130_fd_sc_hd__a211o_1, the kit's cell of the same function (X = A1 & A2 | B1 | C1). The hadra cell is the one sized by the loop (runs/sizing/hadra_r3_1.md). Both run at 0.5 V on benches/kit.tcl, at tt and 25 C and at ss and -40 C, with the bench's method as runs/kit_xor2.md describes it. The hadra cell is its extracted netlist from `signoff extract`, and the kit cell is its subckt in the kit's SPICE netlist, wrapped with the hadra pin names.

| hadra pin | kit pin |
|---|---|
| RTOP | B1 |
| RMID | C1 |
| QFLEX | A1 |
| RBOT | A2 |
| R | X |

kit-7.5 in tests/kit.test evaluates the map in all sixteen input states against the hadra model. The figures come from one run of benches/kit.tcl with its pairs cut to this one, on the commit that added this page. hadra_rq3_1, which the plan compares with a211o_1 and o211a_1 together, is not in the library yet.

## tt, 25 C, ramp 50 ns (20 % to 80 %), load 4 fF, 0.5 V

| figure | hadra_r3_1 | sky130_fd_sc_hd__a211o_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 334.1 | 4412 | 0.0757 |
| energy per output transition (fJ) | 1.344 | 0.8426 | 1.59 |
| leakage (pW) | 2.097 | 0.03336 | 62.8 |
| input capacitance (fF) | 1.582 | 1.660 | 0.953 |
| area (um2) | 12.51 | 8.758 | 1.43 |

## ss, -40 C, ramp 5000 ns (20 % to 80 %), load 4 fF, 0.5 V

| figure | hadra_r3_1 | sky130_fd_sc_hd__a211o_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 37094 | no edge within the window | - |
| energy per output transition (fJ) | 1.295 | no edge within the window | - |
| leakage (pW) | 0.0001315 | 0.01614 | 0.00815 |
| input capacitance (fF) | 1.329 | 1.400 | 0.949 |
| area (um2) | 12.51 | 8.758 | 1.43 |

At tt hadra_r3_1 is 13.2 times as fast as the kit cell at 1.43 times its area. At ss the kit cell's output does not pass half the supply within the bench's 2 ms window on any edge; the bench does not grow its window, so this says nothing of whether it switches later. The energy column takes leakage off with the supply current read at the end of the window, which for a kit cell can be mostly solver noise, so its energy ratio is not to be relied on.
