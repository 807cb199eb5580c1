# Supply margin of hadra_xor2_1 and hadra_xor2_2

benches/supply.tcl finds the lowest supply at which a cell still works and the noise margin of its inputs at the corner's own supply. Sign-off runs it once per corner for each cell, as the benches supply_xor2_1 and supply_xor2_2 of signoff/hadra.toml, on the netlists that it extracts. The arcs and input vectors come from the cell's Verilog model, so a cell with more inputs needs no change to the bench.

The bench prints the following figures.

| figure | meaning |
|---|---|
| vmin_v | lowest supply on a 10 mV grid from 0.10 V to 0.50 V at which the Gray-code walk passes, found by bisection |
| nm_v | least of nm_low_v and nm_high_v |
| nm_low_v, nm_high_v | least VIL - VOL and VOH - VIH over every arc, at the corner's supply |
| dc_vmin_v | lowest supply on the same grid from which the operating point of every input vector holds every output within 10 % of its rail, for information |
| step_ns | time that each vector of the walk is held |

The walk is one transient that steps the inputs through every vector in Gray-code order and back to the first, so every vector is reached by an edge. The inputs swing between 0 and the reduced supply with a straight ramp at the smallest input slew of the cell's Liberty tables, scaled to rail to rail by the library's slew thresholds and derating. Each output is loaded with the middle load of those tables. Each vector is held 100 times the slowest delay that the Liberty of the corner at 0.5 V gives at that slew and load, and the walk passes when every output lies within 10 % of its correct rail just before the next step. A walk that fails at 0.50 V fails the run.

The noise margins come from DC transfer curves at the corner's supply, one for each arc, with the input swept from 0 to the supply in 1 mV steps and the side inputs at the levels that let it switch the output. VIL is the lowest input at which |dVout/dVin| reaches 1 and VIH the highest at which it falls back below 1. VOL and VOH are the lower and higher of the outputs at those two inputs.

## Results

| cell | corner | vmin_v (V) | nm_v (V) | nm_low_v (V) | nm_high_v (V) | dc_vmin_v (V) | step_ns |
|---|---|---|---|---|---|---|---|
| hadra_xor2_1 | tt, 25 C | 0.31 | 0.1576 | 0.2466 | 0.1576 | 0.21 | 17360.5 |
| hadra_xor2_1 | ss, -40 C | 0.36 | 0.1824 | 0.2441 | 0.1824 | 0.14 | 1.71827e+06 |
| hadra_xor2_2 | tt, 25 C | 0.27 | 0.1982 | 0.2830 | 0.1982 | 0.18 | 23623.7 |
| hadra_xor2_2 | ss, -40 C | 0.34 | 0.2135 | 0.2724 | 0.2135 | 0.12 | 2.31984e+06 |

Both cells meet the specification (vmin_v at most 0.40 V at ss, nm_v at least 0.10 V at tt and ss). The high-level margin is the smaller one in every case. For hadra_xor2_1 it is set by B with A at 1 at both corners, and for hadra_xor2_2 by A with B at 0 at tt and by B with A at 1 at ss. The walk of hadra_xor2_1 at ss fails at 0.35 V on the step to A = B = 1, where X falls through the series pair of nfet_01v8_lvt and sits at 0.048 V at the end of the step, 13 mV outside the band.

The step comes from the Liberty that `make lib` wrote into build/lib (hadra__tt_025C_0v50.lib and hadra__ss_n40C_0v50.lib, equal to the committed copies in lib/). nm_v, nm_low_v, nm_high_v and dc_vmin_v do not read the Liberty. Without a Liberty in build/lib the bench fails.

## Cross-check

tests/supply.test runs the bench's transfer-curve routine on a minimum inverter (tests/cases/supply_inverter.spice) beside a separate deck, tests/cases/supply_check_inverter.sp, which prints the transfer curve as a table. The test finds where the slope of the printed curve crosses -1 by forward differences and holds each point and margin within 5 mV of the bench's.

| corner | figure | bench (V) | deck (V) |
|---|---|---|---|
| tt | VIL | 0.2688 | 0.2695 |
| tt | VIH | 0.3397 | 0.3395 |
| tt | NM_L | 0.2498 | 0.2508 |
| tt | NM_H | 0.1417 | 0.1417 |
| ss | VIL | 0.2557 | 0.2565 |
| ss | VIH | 0.3160 | 0.3155 |
| ss | NM_L | 0.2425 | 0.2432 |
| ss | NM_H | 0.1709 | 0.1711 |

vmin is checked with a second simulation for hadra_xor2_1 at ss. The test runs the bench with the Liberty in build/lib for vmin_v and step_ns, and then a deck written apart from the bench, tests/cases/supply_check_walk.sp, which walks A and B through 00, 01, 11 and 10 and back to 00 and judges X at the end of each step against 10 % of the supply. It takes the netlist, the step and the load from the test, and walks 10 mV under vmin_v and every 10 mV from vmin_v to 0.50 V in one ngspice process. The test reads the step (100 times the slowest delay at the first slew and the middle load, 1.71827e+06 ns) and the load from the Liberty with char/liberty.tcl, and the step equals the bench's. The test does not print the load. It is the middle load of the ss tables, 5.14 fF, as the lib stage of the same run printed them.

| supply (V) | X at the end of steps 00, 01, 11, 10, 00 (V) | walk |
|---|---|---|
| 0.35 | 0.0000, 0.3499, 0.0480, 0.3500, 0.0000 | fails |
| 0.36 | 0.0000, 0.3600, 0.0029, 0.3600, 0.0000 | passes |

The walk passes at every 10 mV from 0.36 V to 0.50 V. A stand-in cell whose X sits at given levels holds the deck's band: 0.0499 and 0.4501 V pass at 0.50 V, and 0.0501, -0.0501, 0.4499 and 0.5501 V each fail. hadra_xor2_2 is not walked by the deck.

The unit tests of the Liberty reading in tests/supply.test use two small stand-in files, tests/cases/supply_standin_tt.lib and tests/cases/supply_standin_ss.lib, so that they do not depend on a build.

## Commands

The results come from the `signoff run signoff/hadra.toml` of `make check` at commit d649a3d on 2026-12-20, after the cells were sized by the loop, in the logs under build/signoff/hadra/spec/supply_xor2_*/. Each run of the bench took 7.8 s to 12.0 s, with six or seven transients in eight or nine ngspice runs. The cross-checks come from the supply-12.1 to supply-13.11 lines of the test stage of the same run, which follows its lib stage. The tests of vmin make 16 ngspice runs, which are the bench's eight, one run of the deck with 16 transients and seven short runs on the stand-in. Their time is not printed by this run.
