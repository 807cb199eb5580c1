# Drive of hadra_xor2_1 and hadra_xor2_2

benches/drive.tcl takes the arcs of a cell from its Verilog model and drives each input with a 50 ns (20 % to 80 %) ramp, every side input at the level that lets it switch the output, into 4 fF and 16 fF. Each edge of each arc starts from the DC operating point, so every inner node has settled before the input moves. The slope is the growth of the 50 % delay per fF of load, the worst of the arcs on each edge of X. Each corner runs in a window of 20 times the slowest delay, with 2000 time steps a window. Sign-off runs the bench on the netlists that it extracts and holds each ratio of hadra_xor2_2 to hadra_xor2_1 at 0.5 or under, as goals of signoff/hadra.toml.

| corner | edge of X | hadra_xor2_1 (ns/fF) | hadra_xor2_2 (ns/fF) | ratio |
|---|---|---|---|---|
| tt, 25 C | rise | 15.57 | 3.904 | 0.251 |
| tt, 25 C | fall | 15.23 | 3.611 | 0.237 |
| ss, -40 C | rise | 1847 | 415.4 | 0.225 |
| ss, -40 C | fall | 1642 | 328.0 | 0.200 |

The worst delay into 4 fF is 187.2 ns for hadra_xor2_1 and 281.0 ns for hadra_xor2_2 at tt, and 17.48 us and 26.90 us at ss. hadra_xor2_2 is slower into a small load because of its third stage. By these figures it is the faster cell from about 12 fF at tt and 11 fF at ss.

## Cross-check

tests/drive.test runs the bench on the extracted hadra_xor2_2 at tt beside a separate deck, tests/cases/drive_check_xor2_2.sp, which measures two arcs from the operating point with a 1 ns step. Each case prints both values as it runs.

| figure | bench | deck | off |
|---|---|---|---|
| slope_rise_ns_per_ff (A with B at 0) | 3.904 | 3.903 | +0.03 % |
| slope_fall_ns_per_ff (A with B at 0) | 3.611 | 3.611 | +0.01 % |
| delay_ns (B falling with A at 1, rise of X) | 281.0 | 281.1 | -0.02 % |

The other edge lies 8 % (slopes) and 13 % (delay) away, so an exchanged edge would show. The tests hold each figure within 5 % of its own edge and nearer its own edge than the other.

## Commands

The figures come from `make check` on the merged tree of this issue, in the notes of its `signoff run signoff/hadra.toml` spec check (stretch rows xor2_*_slope_*), its goals xor2_2_*_slope_ratio_* and the logs under build/signoff/hadra/spec/drive_xor2_*/, and the cross-check from the drive-5.1 to drive-5.7 lines of its test stage.
