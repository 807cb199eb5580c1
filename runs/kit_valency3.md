# hadra_r3_1 and hadra_rq3_1 beside the kit's a211o_1 and o211a_1

hadra_r3_1 (R = RTOP | RMID | QFLEX & RBOT) is compared with sky130_fd_sc_hd__a211o_1, the kit's cell of the same function (X = A1 & A2 | B1 | C1). The hadra cell is the one sized by the loop (runs/sizing/hadra_r3_1.md). Both run at 0.5 V on benches/kit.tcl, at tt and 25 C and at ss and -40 C, with the bench's method as runs/kit_xor2.md describes it. The hadra cell is its extracted netlist from `signoff extract`, and the kit cell is its subckt in the kit's SPICE netlist, wrapped with the hadra pin names.

| hadra pin | kit pin |
|---|---|
| RTOP | B1 |
| RMID | C1 |
| QFLEX | A1 |
| RBOT | A2 |
| R | X |

kit-7.5 in tests/kit.test evaluates the map in all sixteen input states against the hadra model. The figures come from one run of benches/kit.tcl with its pairs cut to this one, on the commit that added this page.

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

## hadra_rq3_1 beside a211o_1 and o211a_1 together

hadra_rq3_1 gives R as hadra_r3_1 does and Q = QTOP & QMID & (RFLEX | QBOT), which is the kit's o211a (X = (A1 | A2) & B1 & C1). The bench wraps sky130_fd_sc_hd__a211o_1 and sky130_fd_sc_hd__o211a_1 in one subckt with the hadra pin names, so that their areas, energies, leakage and input capacitance add up as one cell's. The hadra cell is the one sized by the loop (runs/sizing/hadra_rq3_1.md). Each kit cell's leakage comes from decks of 16 input states, as the characteriser takes it for a cell of 256 states.

| hadra pin | kit pin |
|---|---|
| RTOP | B1 of a211o_1 |
| RMID | C1 of a211o_1 |
| QFLEX | A1 of a211o_1 |
| RBOT | A2 of a211o_1 |
| R | X of a211o_1 |
| QTOP | B1 of o211a_1 |
| QMID | C1 of o211a_1 |
| RFLEX | A1 of o211a_1 |
| QBOT | A2 of o211a_1 |
| Q | X of o211a_1 |

kit-7.5 in tests/kit.test evaluates both maps in all 256 input states against the hadra model. The figures come from one run of benches/kit.tcl with its pairs cut to this one (1166 s), on the commit that added hadra_rq3_1.

### tt, 25 C, ramp 50 ns (20 % to 80 %), load 4 fF, 0.5 V

| figure | hadra_rq3_1 | a211o_1 + o211a_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 349.5 | 4410 | 0.0793 |
| energy per output transition (fJ) | 1.341 | 0.9547 | 1.41 |
| leakage (pW) | 7.386 | 0.06065 | 122 |
| input capacitance (fF) | 1.573 | 2.331 | 0.675 |
| area (um2) | 25.02 | 18.77 | 1.33 |

### ss, -40 C, ramp 5000 ns (20 % to 80 %), load 4 fF, 0.5 V

| figure | hadra_rq3_1 | a211o_1 + o211a_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 37784 | no edge within the window | - |
| energy per output transition (fJ) | 1.318 | no edge within the window | - |
| leakage (pW) | 0.0005376 | 0.03267 | 0.0165 |
| input capacitance (fF) | 1.362 | 1.287 | 1.06 |
| area (um2) | 25.02 | 18.77 | 1.33 |

At tt hadra_rq3_1 is 12.6 times as fast as the two kit cells together at 1.33 times their area. At ss the kit cells' outputs do not pass half the supply within the bench's 2 ms window, as for hadra_r3_1 above; the bench does not grow its window, so this says nothing of whether they switch later. The energy column carries the same caveat as above.
