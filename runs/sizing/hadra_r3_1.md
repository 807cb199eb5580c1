# Sizing of hadra_r3_1

hadra_r3_1 is an AOI211 (RN = !(RTOP | RMID | QFLEX & RBOT)) driving an output inverter, ten device groups of one finger each (runs/valency3_topology.md). The loop searched it on the settings of sizing/hadra_r3_1.tcl, 60 evaluations for each flavour pattern, with `tclsh sizing/loop.tcl size hadra_r3_1 --workers 4` (the command behind `make size CELL=hadra_r3_1`, on four workers), and wrote runs/sizing/hadra_r3_1.csv and cells/hadra_r3_1/sizes.tcl from row 48.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 60 evaluations: 47 measured and feasible, 13 refused before painting: nine because a finger fell under 0.42 um, three because a 0.52 um nfet folds into two fingers of 0.26 um, and row 19 because its 1.04 um aoi_rtop_p folds into two fingers where the generator draws one |
| lvt_aoi211_stack | aoi_rtop_p, aoi_rmid_p, aoi_qflex_p, aoi_rbot_p | refused by the screen (row 61): with RTOP = 1 and the other inputs at 0, R sits at 0.000 V at fs and -40 C where it should be high |
| lvt_aoi211_series | aoi_rtop_p, aoi_rmid_p | refused by the screen (row 62) in the same state, at the same corner and level |

## Cost

The loop stated 2.10 core-hours before it started, at the 42 s a candidate of its settings and three patterns of 60. Only the all_pfet_01v8 pattern was searched, so the run did a third of that. It took 1348 s of wall time and 241 ngspice processes on four workers, which ran the eleven points of the starting simplex at once and each later candidate alone.

## Result

The loop's start and best at tt into 4 fF, each input driven through the minimum inverter.

| vector | D (ns) | pin delay (ns) | E (fJ) | leakage (pW) | J (fJ ns) | area (um2) | full rail |
|---|---|---|---|---|---|---|---|
| start (row 1) | 384.1 | 337.5 | 1.662 | 2.650 | 646.0 | 12.51 | holds |
| best (row 48) | 365.4 | 318.7 | 1.587 | 2.097 | 585.6 | 12.51 | holds |

| group | start (um) | best (um) |
|---|---|---|
| aoi_rtop_n, aoi_rmid_n | 0.42, 0.42 | 0.42, 0.42 |
| aoi_rtop_p, aoi_rmid_p | 0.90, 0.90 | 0.95, 0.91 |
| aoi_qflex_n, aoi_rbot_n | 0.50, 0.50 | 0.48, 0.50 |
| aoi_qflex_p, aoi_rbot_p | 0.55, 0.55 | 0.47, 0.58 |
| inv_n, inv_p | 0.46, 0.80 | 0.44, 0.42 |

J is 9 % under the start's. The search kept the RTOP and RMID nfets on the model bin, widened the three-high pull-up's upper devices and took the inverter's pull-up to the bin, as it did for hadra_lingh_1. The best row is the 48th of 60, and rows 57 and 50 lie 0.4 % and 1.0 % above it. Every measured candidate held full rail, and the noise margins of the best are 0.195 V at tt and 0.214 V at ss.
