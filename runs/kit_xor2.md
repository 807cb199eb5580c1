# hadra_xor2_1 and hadra_xor2_2 beside the kit's XOR2 cells

Each hadra XOR2 is compared with the sky130_fd_sc_hd cell of the same function and drive, hadra_xor2_1 with sky130_fd_sc_hd__xor2_1 and hadra_xor2_2 with sky130_fd_sc_hd__xor2_2. The hadra cells are the ones sized by the loop (runs/sizing/), and the figures from before sizing are in the git history of this file. Both cells of a pair run at 0.5 V on the same testbench, benches/kit.tcl, at tt and 25 C and at ss and -40 C. The hadra cell is its extracted netlist from `signoff extract`. The kit cell is its subckt in the kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), and its ports are connected by name.

The arcs come from the Verilog model of the hadra cell, because the functions match. Each arc and output edge is an instance of its own that starts from the DC operating point, with a straight input ramp and 4 fF on X. VPWR and VPB of each instance share a supply of its own, so that the supply charge belongs to that edge alone. The ramp is 50 ns from 20 % to 80 % at tt and 5 us at ss, a little over a quarter of the delay of hadra_xor2_1 at each corner.

| figure | how it is measured |
|---|---|
| worst delay | 50 % of the input to 50 % of X, the worst over every arc and edge |
| energy per output transition | supply charge of VPWR and VPB over the window times 0.5 V, less the standing current at the end of the window times the window, the mean over every arc and edge |
| leakage | power of every source in DC, the supply and the inputs held high, the mean over the four input states |
| input capacitance | charge through the input's source over the window, less its standing current, divided by 0.5 V, the mean over each pin's edges and then over A and B |

Each cell first runs in a 2 ms window. When every edge of X passes 50 % in it, the cell runs again in a window of 20 times its slowest delay, unless the first window already lies between 20 and 40 times that delay. A cell whose X does not pass 50 % on some edge, or ends the window more than 0.05 V from the rail it should reach, is shown as "does not switch" for delay and energy. The ratio is the hadra cell's figure over the kit cell's.

## tt, 25 C

| figure | hadra_xor2_1 | sky130_fd_sc_hd__xor2_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 177.5 | 2709 | 0.0655 |
| energy per output transition (fJ) | 0.9889 | 0.8920 | 1.11 |
| leakage (pW) | 4.095 | 0.04088 | 100 |
| input capacitance (fF) | 2.437 | 2.815 | 0.866 |
| window (ns) | 3709 | 53852 |  |

| figure | hadra_xor2_2 | sky130_fd_sc_hd__xor2_2 | ratio |
|---|---|---|---|
| worst delay (ns) | 247.3 | 2184 | 0.113 |
| energy per output transition (fJ) | 1.614 | 0.7469 | 2.16 |
| leakage (pW) | 8.722 | 0.08177 | 107 |
| input capacitance (fF) | 2.314 | 7.584 | 0.305 |
| window (ns) | 4761 | 45997 |  |

## ss, -40 C

| figure | hadra_xor2_1 | sky130_fd_sc_hd__xor2_1 | ratio |
|---|---|---|---|
| worst delay (ns) | 17819 | does not switch | - |
| energy per output transition (fJ) | 0.9513 | does not switch | - |
| leakage (pW) | 0.0003426 | 0.02203 | 0.0155 |
| input capacitance (fF) | 2.299 | 1.962 | 1.17 |
| window (ns) | 355748 | 2000000 |  |

| figure | hadra_xor2_2 | sky130_fd_sc_hd__xor2_2 | ratio |
|---|---|---|---|
| worst delay (ns) | 24708 | does not switch | - |
| energy per output transition (fJ) | 1.561 | does not switch | - |
| leakage (pW) | 0.0006854 | 0.04405 | 0.0156 |
| input capacitance (fF) | 2.233 | 4.092 | 0.546 |
| window (ns) | 493415 | 2000000 |  |

At ss no edge of either kit cell's X passes 50 % within the 2 ms window except the falls of X with the other input high, because the kit's pfet_01v8_hvt pull-ups carry about 1 pA/um at ss and -40 C. The kit cells' input capacitance at ss lacks the part that X would couple back to the inputs, since X does not move.

## Limits of the kit column

The kit column comes from the kit's SPICE netlist, which carries no wiring capacitance and no junction areas. Its energy is therefore light beside that of an extracted cell, and its leakage at ss is set by the simulator's default junction current rather than by its transistors. A kit column from the kit cell's layout extracted by `signoff extract` would compare like with like, and it is not run yet.

## Commands

The tables come from `make kit` at commit d649a3d on 2026-12-20, after the cells were sized by the loop. It printed them as they stand here, and its kit stage took 79 s with one ngspice process at a time. Each run keeps its decks and ngspice logs under build/kit/CORNER/CELL/.
