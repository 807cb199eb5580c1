# Drive of hadra_xor2_1 and hadra_xor2_2

benches/drive.tcl drives each input of a cell with a 50 ns (20 % to 80 %) ramp, the other input at either level, into 4 fF and 16 fF on X. The slope is the growth of the 50 % delay per fF of load, the worst of the four arcs on each edge of X. Each corner runs in a window of 20 times the slowest delay, with 2000 time steps a window. Sign-off runs the bench on the netlists that it extracts and holds each ratio of hadra_xor2_2 to hadra_xor2_1 at 0.5 or under, as goals of signoff/hadra.toml.

| corner | edge of X | hadra_xor2_1 (ns/fF) | hadra_xor2_2 (ns/fF) | ratio |
|---|---|---|---|---|
| tt, 25 C | rise | 15.57 | 3.901 | 0.251 |
| tt, 25 C | fall | 15.23 | 3.609 | 0.237 |
| ss, -40 C | rise | 1847 | 415.2 | 0.225 |
| ss, -40 C | fall | 1642 | 327.7 | 0.200 |

The worst delay into 4 fF is 187.1 ns for hadra_xor2_1 and 269.2 ns for hadra_xor2_2 at tt, and 17.22 us and 25.52 us at ss. hadra_xor2_2 is slower into a small load because of its third stage. By these figures it is the faster cell from about 11 fF at tt and 10 fF at ss. The delay reads up to 4 % low at tt, because an inner node of hadra_xor2_2 is still settling 20 delays after the previous edge (test drive-5.7, a listed miss); the slopes agree with a separate deck within 0.1 % (tests drive-5.1 to drive-5.4).

The figures come from `signoff run signoff/hadra.toml -v`, in the notes of its spec check (stretch rows xor2_*_slope_*), its goals xor2_2_*_slope_ratio_* and the logs under build/signoff/hadra/spec/drive_xor2_*/.
