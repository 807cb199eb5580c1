# Sizing of hadra_xor2_1

hadra_xor2_1 is a NOR2 (T = !(A | B)) driving an AOI21 (X = !(A & B | T)), ten device groups of one finger each. The loop searched it with `make size CELL=hadra_xor2_1` on the settings of sizing/hadra_xor2_1.tcl, 60 evaluations for each flavour pattern, and wrote runs/sizing/hadra_xor2_1.csv and cells/hadra_xor2_1/sizes.tcl from row 46. The run took 529 s on 8 cores and 300 ngspice processes, each loading the models once, against the 0.50 core-hours that the loop stated before it started.

| pattern | pull-ups with pfet_01v8_lvt | outcome |
|---|---|---|
| all_pfet_01v8 | none | 60 candidates, 57 feasible, 3 off full rail at fs and 100 C |
| lvt_nor2_stack | nor_a_p, nor_b_p | refused by the screen: with A = 0 and B = 1, X sits at 0.000 V at fs and -40 C where it should be high, because the off lvt pull-up lifts T |
| lvt_aoi21_stack | aoi_a_p, aoi_b_p, aoi_c_p | refused by the screen: X sits at 0.147 V at ff and 100 C with A = B = 1, and at 0.488 V at fs and -40 C with A = B = 0, where it should be low |

## Result

The first vector of hadra_xor2_1, set from the device table before the loop existed, and the loop's start and best at tt into 4 fF, each input driven through the minimum inverter. The figures of the first vector come from the loop's own bench on that vector (loop_runs-1.2 measures it); it is infeasible, so its J is not in the log.

| vector | D (ns) | E (fJ) | J (fJ ns) | area (um2) | full rail |
|---|---|---|---|---|---|
| first (nfets 0.42 um, pfets 1.00 um) | 234.9 | 1.491 | 355.2 | 12.51 | fails, X at 0.089 V at fs and 100 C |
| start of the search (row 1) | 224.2 | 1.416 | 321.9 | 12.51 | holds |
| best (row 46) | 220.3 | 1.363 | 304.1 | 12.51 | holds |

| group | first (um) | best (um) |
|---|---|---|
| nor_a_n, nor_b_n | 0.42, 0.42 | 0.44, 0.45 |
| nor_a_p, nor_b_p | 1.00, 1.00 | 0.67, 0.62 |
| aoi_a_n, aoi_b_n, aoi_c_n | 0.42, 0.42, 0.42 | 0.49, 0.46, 0.46 |
| aoi_a_p, aoi_b_p, aoi_c_p | 1.00, 1.00, 1.00 | 0.60, 0.57, 0.65 |

J is 14 % under the first vector's and 5.5 % under the start's. The search narrowed the pull-ups, whose gate charge and leakage cost more energy than their current saves in delay, and widened the A-B stack of the AOI21. The three infeasible candidates all narrowed aoi_c_p and the stack toward the point where X with A = B = 1 at fs and 100 C leaves the 50 mV band (0.050 to 0.052 V), so the best lies near that edge.

Through the loop's bench the best has a pin delay of 168.5 ns, leakage of 4.10 pW and noise margins of 0.158 V at tt and 0.182 V at ss.

## Pin delay against the Liberty

The loop also measures each arc at the cell's own pin, whose 20 % to 80 % slew the input inverter sets at 22 to 29 ns. loop_runs-3.3 holds these pin delays to the tt Liberty at the same slew and 4 fF, and four of the eight arc groups lie over its 5 % (a listed miss, and the pending row plan:loop:pin_delay).

| arc | edge of X | pin slew (ns) | loop (ns) | Liberty (ns) | offset |
|---|---|---|---|---|---|
| A to X with B=0 | rise | 29.0 | 165.6 | 156.0 | +6.13 % |
| A to X with B=0 | fall | 23.0 | 167.8 | 161.6 | +3.84 % |
| A to X with B=1 | rise | 23.2 | 147.4 | 142.7 | +3.27 % |
| A to X with B=1 | fall | 29.3 | 117.4 | 107.5 | +9.13 % |
| B to X with A=0 | rise | 29.1 | 168.5 | 156.8 | +7.48 % |
| B to X with A=0 | fall | 22.5 | 156.6 | 152.2 | +2.90 % |
| B to X with A=1 | rise | 23.1 | 143.0 | 138.5 | +3.23 % |
| B to X with A=1 | fall | 29.1 | 107.0 | 101.4 | +5.49 % |

Every arc is slower through the inverter than the Liberty says, most where the pin rises, which the inverter's weaker pull-up makes with a long tail above 80 %. loop_runs-3.4 drives A of the same extracted cell with a straight ramp of the loop's 29.0 ns slew (tests/cases/loop/ramp_edge.sp) and gets 156.2 ns against the Liberty's 156.0 ns, so the Liberty holds for the waveform that it is made for, and the gap comes from the shape of the inverter's output. loop_runs-3.1 holds the loop's own figures of that edge to a deck of its own (tests/cases/loop/check_edge.sp): delay 216.7 against 217.0 ns, pin delay 165.6 against 165.7 ns, pin slew 29.0 against 28.9 ns and energy 2.217 against 2.206 fJ.

## Leakage against a deck of its own

The loop and the Liberty take leakage from the same bench lines and reducer, so loop_runs-3.2 cannot catch a fault that both share. loop_runs-3.5 takes the operating point of the same extracted cell with A at 0 V and B at 0.5 V from ideal sources of its own (tests/cases/loop/leak_op.sp). Under `taskset -c 6,7 tclsh tests/all.tcl tests loop_runs.test` the supply draws -7.4277 pA, so the power is -0.5 V x -7.4277 pA = 3.7139 pW. The loop gives 3.7138 pW for that state and the tt Liberty's leakage_power group "!A&B" 3.7138 pW, both within 0.01 % of the deck and inside the test's 5 %. The n-well carries 0.54 fA of the supply current, and the source on B carries none.

## Kit bench after sizing

`make kit` (benches/kit.tcl) on the sized cell, beside sky130_fd_sc_hd__xor2_1 from the kit's SPICE netlist, both at 0.5 V into 4 fF with a straight input ramp (50 ns at tt, 5 us at ss). The ratio is hadra_xor2_1 over the kit cell. The kit cell does not switch at ss.

| figure | tt, 25 C | ratio at tt | ss, -40 C | ratio at ss |
|---|---|---|---|---|
| worst delay (ns) | 177.5 | 0.0655 | 17819 | kit does not switch |
| energy per output transition (fJ) | 0.989 | 1.11 | 0.951 | kit does not switch |
| leakage (pW) | 4.095 | 100 | 0.000343 | 0.0155 |
| input capacitance (fF) | 2.437 | 0.866 | 2.299 | 1.17 |
| area (um2) | 12.51 | 1.43 | 12.51 | 1.43 |

Before sizing the same bench gave 187.3 ns, 1.057 fJ and 4.482 pW at tt (runs/kit_xor2.md), so the loop made the cell 5 % faster and 6 % cheaper per transition. At tt it is 15 times as fast as the kit cell, short of the library's aim of 25 times, at 1.43 times its area.

## Commands

    make size CELL=hadra_xor2_1
    make resim CELL=hadra_xor2_1
