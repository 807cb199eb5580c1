# Sizing of hadra_hypq_1

hadra_hypq_1 is an OAI22 (QN = !((A2 | B2) & (A1 | B1))) driving an output inverter, ten device groups of one finger each (runs/initial_stage_topology.md). The loop searched it with `make size CELL=hadra_hypq_1` on the settings of sizing/hadra_hypq_1.tcl, 60 evaluations for each flavour pattern, and wrote runs/sizing/hadra_hypq_1.csv and cells/hadra_hypq_1/sizes.tcl from row 58.

This is the cell's second run. The first ran on a generator whose gates sat 0.43 um apart, and its best vector failed sign-off's drc with poly.4 (doc/design_review.rst, row I5). The generator was redrawn with its gates 0.48 um apart, its log was deleted, and the loop ran again from the same start on the new layout. Every row of the committed log comes from the new layout.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 60 evaluations: 49 measured and feasible, 11 refused before painting because a finger fell under 0.42 um |
| lvt_oai22_stacks | oai_a2_p, oai_b2_p, oai_a1_p, oai_b1_p | refused by the screen: with A1 = A2 = 0 and B1 = B2 = 1, Q sits at 0.000 V at fs and -40 C where it should be high, because the off B2 and B1 pull-ups, each below an on partner, lift QN against the pull-down |
| lvt_oai22_a2_b2_stack | oai_a2_p, oai_b2_p | refused by the screen in the same state, at the same corner and level |

## Cost

The loop stated 2.10 core-hours before it started, at the 42 s a candidate that its settings give after the run of hadra_lingh_1. One candidate costs 38 s of one core: `time tclsh sizing/loop.tcl resim hadra_hypq_1` took 36.7 s of user and 1.2 s of system time. The 49 measured candidates therefore took about 31 core-minutes, and the refused vectors and the two screens little more. The run took 1752 s of wall time and 251 ngspice processes on 8 cores. The first run, on the old generator, took 1866 s.

## Result

The loop's start and best at tt into 4 fF, each input driven through the minimum inverter.

| vector | D (ns) | pin delay (ns) | E (fJ) | leakage (pW) | J (fJ ns) | area (um2) | full rail |
|---|---|---|---|---|---|---|---|
| start (row 1) | 310.9 | 265.4 | 1.593 | 4.261 | 503.5 | 12.51 | holds |
| best (row 58) | 280.6 | 234.5 | 1.537 | 3.473 | 436.8 | 12.51 | holds |

| group | start (um) | best (um) |
|---|---|---|
| oai_a2_n, oai_b2_n | 0.48, 0.48 | 0.47, 0.49 |
| oai_a1_n, oai_b1_n | 0.48, 0.48 | 0.47, 0.47 |
| oai_a2_p, oai_b2_p | 0.55, 0.55 | 0.74, 0.66 |
| oai_a1_p, oai_b1_p | 0.55, 0.55 | 0.56, 0.55 |
| inv_n, inv_p | 0.46, 0.80 | 0.43, 0.44 |

J is 13 % under the start's. As in hadra_lingh_1, the search took the inverter's pull-up almost to the model bin and widened the pull-ups of the lower half. The best row is the 58th of 60, and the next best (row 55) lies 0.5 % above it, so a longer run might still lower J a little. Every measured candidate held full rail, and the noise margins of the best are 0.196 V at tt and 0.213 V at ss.

`make resim CELL=hadra_hypq_1` gives J within 2 % of row 58 in every `make check`.

In a `make signoff` run on the working copy of the commit that added this file, the supply bench (supply_hypq_1) gave vmin_v = 0.34 V at ss and nm_v = 0.196 V, within the specification's 0.40 V and 0.10 V, and pex gave 5.69 fF of wiring.

## Pin delay against the Liberty

The loop's minimum inverter drives each pin of hadra_hypq_1 with a slew of 13.8 to 20.0 ns, which the tt Liberty's slew index now covers from 12.9 ns. In `tclsh tests/all.tcl` on the commit that rebuilt the Liberty on this index, loop_runs-3.3.hadra_hypq_1 passes: every group lies 1.4 to 4.0 % over the Liberty, the most being B2 to Q rising at 19.7 ns (212.7 against 204.4 ns).

## Kit bench

runs/kit_initial_stage.md gives the sized cell beside sky130_fd_sc_hd__o22a_1 at tt and ss.

## Commands

    make size CELL=hadra_hypq_1
    make resim CELL=hadra_hypq_1
