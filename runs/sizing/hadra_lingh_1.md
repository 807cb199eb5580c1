# Sizing of hadra_lingh_1

hadra_lingh_1 is an AOI22 (HN = !(A2 & B2 | A1 & B1)) driving an output inverter, ten device groups of one finger each (runs/initial_stage_topology.md). The loop searched it with `make size CELL=hadra_lingh_1` on the settings of sizing/hadra_lingh_1.tcl, 60 evaluations for each flavour pattern, and wrote runs/sizing/hadra_lingh_1.csv and cells/hadra_lingh_1/sizes.tcl from row 59.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 60 evaluations: 49 measured and feasible, 11 refused before painting: ten because a finger fell under 0.42 um, and row 46 because its 1.01 um aoi_a2_p folds into two fingers where the generator draws one |
| lvt_aoi22_stack | aoi_a2_p, aoi_b2_p, aoi_a1_p, aoi_b1_p | refused by the screen: with A1 = 0, A2 = 1, B1 = 0 and B2 = 1, H sits at 0.000 V at fs and -40 C where it should be high, because the off A2 and B2 pull-ups lift HN against the A2-B2 stack |
| lvt_aoi22_upper | aoi_a2_p, aoi_b2_p | refused by the screen in the same state, at the same corner and level |

## Cost

The loop stated 0.75 core-hours before it started, at the 15 s a candidate of its settings. One candidate costs 42 s of one core: `time tclsh sizing/loop.tcl resim hadra_lingh_1`, which paints, extracts and measures the best vector once as the loop does, took 40.6 s of user and 1.4 s of system time. The 49 measured candidates therefore took about 34 core-minutes, and the refused vectors and the two screens took little more. The run took 1860 s of wall time and 251 ngspice processes, on 8 cores that it shared with the run of hadra_hypq_1 and, for four minutes, a characterisation, so its wall time is no measure of its work. The settings now give 42 s a candidate.

## Result

The loop's start and best at tt into 4 fF, each input driven through the minimum inverter.

| vector | D (ns) | pin delay (ns) | E (fJ) | leakage (pW) | J (fJ ns) | area (um2) | full rail |
|---|---|---|---|---|---|---|---|
| start (row 1) | 314.2 | 268.9 | 1.610 | 4.744 | 515.1 | 12.51 | holds |
| best (row 59) | 280.1 | 233.3 | 1.526 | 3.109 | 432.5 | 12.51 | holds |

| group | start (um) | best (um) |
|---|---|---|
| aoi_a2_n, aoi_b2_n | 0.48, 0.48 | 0.51, 0.46 |
| aoi_a1_n, aoi_b1_n | 0.48, 0.48 | 0.48, 0.46 |
| aoi_a2_p, aoi_b2_p | 0.50, 0.50 | 0.87, 0.67 |
| aoi_a1_p, aoi_b1_p | 0.70, 0.70 | 0.55, 0.47 |
| inv_n, inv_p | 0.46, 0.80 | 0.47, 0.43 |

J is 16 % under the start's. The search widened the A2 and B2 pull-ups next to VPWR, which every rise of HN passes through, narrowed the A1 and B1 pull-ups and took the inverter's pull-up almost to the model bin, because the narrower inverter saves more energy and leakage than its slower H rise costs. The best row is the 59th of 60, and the next best (row 45) lies 0.1 % above it, so a longer run might still lower J a little. Every measured candidate held full rail, and the noise margins of the best are 0.197 V at tt and 0.215 V at ss.

`make resim CELL=hadra_lingh_1` gives J 432.494 fJ ns against 432.494 in row 59.

In a `make signoff` run on the working copy of the commit that added this file, the supply bench (supply_lingh_1) gave vmin_v = 0.34 V at ss and nm_v = 0.197 V, within the specification's 0.40 V and 0.10 V, and pex gave 5.76 fF of wiring.

## Pin delay against the Liberty

The loop's minimum inverter drives each pin of hadra_lingh_1 with a 20 % to 80 % slew of 13.2 to 20.8 ns, because the cell's inputs are light (1.30 to 1.61 fF at tt). The tt Liberty's slew index now starts at 12.9 ns, 2 % under the least pin slew of the loop's inverter, so each of the eight arc groups has a Liberty figure. In `tclsh tests/all.tcl` on the commit that rebuilt the Liberty on this index, loop_runs-3.3.hadra_lingh_1 passes: every group lies 1.5 to 4.0 % over the Liberty, the most being A2 to H rising at 20.8 ns (221.3 against 212.8 ns).

## Kit bench

runs/kit_initial_stage.md gives the sized cell beside sky130_fd_sc_hd__a22o_1: 248.6 ns against 3136 ns at tt into 4 fF, 12.6 times as fast, at 1.43 times its area.

## Commands

    make size CELL=hadra_lingh_1
    make resim CELL=hadra_lingh_1
