# hadra_lingh_1 and hadra_hypq_1 beside the kit's AND-OR cells

Each cell of the adder's initial stage is compared with the sky130_fd_sc_hd cell of the same function: hadra_lingh_1 with sky130_fd_sc_hd__a22o_1 and hadra_hypq_1 with sky130_fd_sc_hd__o22a_1. The hadra cells are the ones sized by the loop (runs/sizing/). Both cells of a pair run at 0.5 V on the same testbench, benches/kit.tcl, at tt and 25 C and at ss and -40 C, with the bench's method as runs/kit_xor2.md describes it. The hadra cell is its extracted netlist from `signoff extract`, and the kit cell is its subckt in the kit's SPICE netlist.

The kit pairs the inputs of these functions differently. The a22o gives X = A1 & A2 | B1 & B2 and the o22a X = (A1 | A2) & (B1 | B2), so the bench wraps each kit cell in a subckt with the hadra pin names.

| hadra pin | kit pin |
|---|---|
| A2 | A1 |
| B2 | A2 |
| A1 | B1 |
| B1 | B2 |
| H, Q | X |

Every arc comes from the hadra cell's Verilog model: each input in each side state that lets it move the output, three side states an input, so each cell has twelve arcs of two edges each. Area comes from each cell's LEF (the kit's from libs.ref/sky130_fd_sc_hd/lef). The ratio is the hadra cell's figure over the kit cell's.

## tt, 25 C

| figure | hadra_lingh_1 | sky130_fd_sc_hd__a22o_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 248.6 | 3136 | 0.0793 |
| energy per output transition (fJ) | 1.277 | 1.578 | 0.809 |
| leakage (pW) | 3.109 | 0.03909 | 79.5 |
| input capacitance (fF) | 1.438 | 1.726 | 0.833 |
| area (um2) | 12.51 | 8.758 | 1.43 |
| window (ns) | 4907 | 62552 |  |

| figure | hadra_hypq_1 | sky130_fd_sc_hd__o22a_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 250.9 | 3013 | 0.0833 |
| energy per output transition (fJ) | 1.275 | 1.237 | 1.03 |
| leakage (pW) | 3.473 | 0.03903 | 89.0 |
| input capacitance (fF) | 1.496 | 1.823 | 0.82 |
| area (um2) | 12.51 | 8.758 | 1.43 |
| window (ns) | 5112 | 59659 |  |

At tt hadra_lingh_1 is 12.6 times as fast as sky130_fd_sc_hd__a22o_1 and hadra_hypq_1 12.0 times as fast as sky130_fd_sc_hd__o22a_1, each at 1.43 times the kit cell's area. That is short of the library's aim of 25 times the kit cell's speed at tt. The hadra cells use 19 % less and 3 % more energy per output transition, and leak about 80 and 90 times as much, because their pull-ups are pfet_01v8 where the kit's are pfet_01v8_hvt.

## ss, -40 C

| figure | hadra_lingh_1 | sky130_fd_sc_hd__a22o_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 26521 | does not switch | - |
| energy per output transition (fJ) | 1.226 | does not switch | - |
| leakage (pW) | 0.0002255 | 0.02217 | 0.0102 |
| input capacitance (fF) | 1.284 | 1.448 | 0.886 |
| area (um2) | 12.51 | 8.758 | 1.43 |
| window (ns) | 529556 | 2000000 |  |

| figure | hadra_hypq_1 | sky130_fd_sc_hd__o22a_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 25407 | does not switch | - |
| energy per output transition (fJ) | 1.244 | does not switch | - |
| leakage (pW) | 0.0002748 | 0.02227 | 0.0123 |
| input capacitance (fF) | 1.342 | 1.466 | 0.916 |
| area (um2) | 12.51 | 8.758 | 1.43 |
| window (ns) | 507662 | 2000000 |  |

At ss no edge of either kit cell's output passes half the supply within the 2 ms window, so the library's aim of 100 times the kit's speed at ss cannot be given as a ratio. The hadra cells switch in 26.5 us and 25.4 us. The kit cells' input capacitance at ss lacks the part that the output would couple back, since it does not move.

The kit column comes from the kit's SPICE netlist, with no wiring capacitance or junction areas, as for the XOR2 cells (runs/kit_xor2.md, Limits of the kit column).

## Commands

The tables come from `tclsh benches/kit.tcl`, the command that `make kit` runs after `make extract`, on the working copy of the commit that added this file, with the cells as sized. It printed them as they stand here, beside the XOR2 tables of runs/kit_xor2.md, which came out unchanged but for the new area row, and took 295 s with one ngspice process at a time. Each run keeps its decks and ngspice logs under build/kit/CORNER/CELL/.
