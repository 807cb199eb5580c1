# Drive of hadra_xor2_1 and hadra_xor2_2

benches/drive.tcl drives each input of a cell with a 50 ns (20 % to 80 %) ramp, the other input at either level, into 4 fF and 16 fF on X. The slope is the growth of the 50 % delay per fF of load, the worst of the four arcs on each edge of X. Sign-off runs the bench on the netlists that it extracts and holds each ratio of hadra_xor2_2 to hadra_xor2_1 at 0.5 or under, as goals of signoff/hadra.toml.

| corner | edge of X | hadra_xor2_1 (ns/fF) | hadra_xor2_2 (ns/fF) | ratio |
|---|---|---|---|---|
| tt, 25 C | rise | 15.57 | 5.302 | 0.341 |
| tt, 25 C | fall | 15.27 | 4.788 | 0.314 |
| ss, -40 C | rise | 1847 | 415.2 | 0.225 |
| ss, -40 C | fall | 1642 | 327.3 | 0.199 |

The worst delay into 4 fF is 193.7 ns for hadra_xor2_1 and 281.8 ns for hadra_xor2_2 at tt, and 17.29 us and 25.64 us at ss. hadra_xor2_2 is slower into a small load because of its third stage. By these figures it is the faster cell from about 13 fF at tt and 10 fF at ss.

The figures come from `signoff run signoff/hadra.toml -v`, in the notes of its spec check (stretch rows xor2_*_slope_*) and its goals xor2_2_*_slope_ratio_*.
