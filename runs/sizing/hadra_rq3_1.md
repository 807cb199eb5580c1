# Sizing of hadra_rq3_1

hadra_rq3_1 holds the AOI211 and output inverter of hadra_r3_1 for R and an OAI211 (QN = !(QTOP & QMID & (RFLEX | QBOT))) and output inverter for Q, twenty device groups of one finger each. The loop searched it on the settings of sizing/hadra_rq3_1.tcl, 40 evaluations for each flavour pattern, with `tclsh sizing/loop.tcl size hadra_rq3_1 --workers 6` (the command behind `make size CELL=hadra_rq3_1`, on six workers), and wrote runs/sizing/hadra_rq3_1.csv and cells/hadra_rq3_1/sizes.tcl from row 11.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 40 evaluations: 33 measured and feasible, 7 refused before painting: six because a finger fell under 0.42 um, and one because its 1.05 um aoi_rtop_p folds into two fingers where the generator draws one |
| lvt_aoi211_stack | aoi_rtop_p, aoi_rmid_p, aoi_qflex_p, aoi_rbot_p | refused by the screen (row 41): with RTOP = 1 and the other inputs at 0, R sits at 0.000 V at fs and -40 C where it should be high |
| lvt_oai211_stack | oai_rflex_p, oai_qbot_p | refused by the screen (row 42): with QTOP = QMID = RFLEX = 1 and the other inputs at 0, Q sits at 0.000 V at fs and -40 C where it should be high |

## Cost

The loop stated 3.33 core-hours before it started, at the 100 s a candidate of its settings (one evaluation of the start vector, measured before the run) and three patterns of 40. Only the all_pfet_01v8 pattern was searched, so the run did a third of that. It took 1778 s of wall time and 1227 ngspice processes on six workers, which ran the 21 points of the starting simplex six at a time and each later candidate alone.

The run was made before the project's decks asked for KLU (char/options.spice) and before a cell of many states took its leakage from decks of 16 instances, so its rows come from ngspice's SPARSE solver and from one instance altered for each leakage state. `make resim` measures row 11 again with the project's decks as they are now (below).

## Result

The loop's start and best at tt into 4 fF, each input driven through the minimum inverter.

| vector | D (ns) | pin delay (ns) | E (fJ) | leakage (pW) | J (fJ ns) | area (um2) | full rail |
|---|---|---|---|---|---|---|---|
| start (row 1) | 386.6 | 340.1 | 1.624 | 7.467 | 650.2 | 25.02 | holds |
| best (row 11) | 380.5 | 334.0 | 1.610 | 7.386 | 633.9 | 25.02 | holds |

| group | start (um) | best (um) |
|---|---|---|
| inv_p | 0.80 | 0.65 |
| every other group | as sizing/hadra_rq3_1.tcl starts it | the same |

J is 2.5 % under the start's. Row 11 is a point of the starting simplex, which moves the R inverter's pull-up alone; the 19 later candidates of Nelder-Mead, rows 22 to 40, found none lower, and the next best, rows 40 and 21, lie 1.4 % and 1.5 % above it. Forty evaluations over twenty groups leave the search close to its start: the count was set by the core-hours of design review finding 10, and it was held to. Every measured candidate held full rail, and the noise margins of the best are 0.193 V at tt and 0.214 V at ss.
