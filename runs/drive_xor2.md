# Drive of hadra_xor2_1 and hadra_xor2_2

benches/drive.tcl takes the arcs of a cell from its Verilog model and drives each input with a 50 ns (20 % to 80 %) ramp, every side input at the level that lets it switch the output, into 4 fF and 16 fF. Each edge of each arc starts from the DC operating point, so every inner node has settled before the input moves. The slope is the growth of the 50 % delay per fF of load, the worst of the arcs on each edge of X. Each corner runs in a window of 20 times the slowest delay, with 2000 time steps a window. Sign-off runs the bench on the netlists that it extracts and holds each ratio of hadra_xor2_2 to hadra_xor2_1 at 0.5 or under, as goals of signoff/hadra.toml.

| corner | edge of X | hadra_xor2_1 (ns/fF) | hadra_xor2_2 (ns/fF) | ratio |
|---|---|---|---|---|
| tt, 25 C | rise | 18.22 | 4.159 | 0.228 |
| tt, 25 C | fall | 12.91 | 3.536 | 0.274 |
| ss, -40 C | rise | 1885 | 415.2 | 0.220 |
| ss, -40 C | fall | 1208 | 309.3 | 0.256 |

The worst delay into 4 fF is 177.4 ns for hadra_xor2_1 and 247.2 ns for hadra_xor2_2 at tt, and 14.61 us and 21.46 us at ss. hadra_xor2_2 is slower into a small load because of its third stage. By these figures it is the faster cell from about 9 fF at both corners.

## Cross-check

tests/drive.test runs the bench on the extracted hadra_xor2_2 at tt beside a separate deck, tests/cases/drive_check_xor2_2.sp, which measures two arcs from the operating point with a 1 ns step. Each case prints both values as it runs.

| figure | bench | deck | off |
|---|---|---|---|
| slope_rise_ns_per_ff (A with B at 0) | 4.159 | 4.16 | -0.00 % |
| slope_fall_ns_per_ff (A with B at 0) | 3.536 | 3.536 | -0.00 % |
| delay_ns (B falling with A at 1, rise of X) | 247.2 | 247.3 | -0.01 % |

The tests hold each figure within 5 % of its own edge and nearer its own edge than the other. The other edge of a slope lies 15 % to 18 % away, so an exchanged slope would fail both tests. For the delay, the fall of X on the same arc (236.7 ns) lies only 4.5 % away, inside the 5 %, so there only the test of the nearer edge, drive-5.6, would catch an exchanged edge.

## Commands

The figures come from `make check` at commit d649a3d on 2026-12-20, after the cells were sized by the loop, in the notes of its `signoff run signoff/hadra.toml` spec check (stretch rows xor2_*_slope_*), its goals xor2_2_*_slope_ratio_* and the logs under build/signoff/hadra/spec/drive_xor2_*/, and the cross-check from the drive-5.1 to drive-5.7 lines of its test stage.
