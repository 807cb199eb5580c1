# CI times

These are the times of the build and sign-off of hadra_xor2_1, hadra_xor2_2 and hadra_tap_1, measured on this 8-core machine and on two of its cores under `taskset -c 0,1`. The .ci/run figures come from fresh clones of main, run with an empty HOME; the per-cell tables come from the 8-core clone after its .ci/run.

## .ci/run stages

Each stage prints its own time. The figures come from

    CI=true bash .ci/run
    CI=true taskset -c 0,1 bash .ci/run

| stage | 8 cores (s) | 2 cores (s) | core-minutes at 2 cores | budget (core-minutes) |
|---|---|---|---|---|
| install and tool check | 0 | 0 | 0.0 | |
| paint and LEF (`make cells`) | 1 | 1 | 0.0 | 4, with extraction |
| extract (`make extract`) | 2 | 2 | 0.1 | (above) |
| tests (`make test`, 176 tests, no listed miss) | 24 | 27 | 0.9 | 6 |
| characterisation, two corners | not built | not built | | 20 |
| place and route | not built | not built | | 6 |
| `signoff run`, faults included | 15 | 28 | 0.9 | 50 |
| whole .ci/run | 42 | 59 | 2.0 | 120 (60 minutes on 2 cores) |

Core-minutes are the wall time times the two cores, an upper bound on the work. The sign-off figure of the plan was a first guess; the three cells take 0.9 core-minutes of it, of which the drive benches (spec, two cells at two corners) and the logic check take most. Each figure is a single run.

## Sign-off checks per cell

Each logic cell ran with hadra_tap_1, which drc and abutment place beside it, so its drc and abutment times include the tap. Checks run side by side, so the times overlap and do not add up. The tap has no output, so logic has nothing to simulate alone and reports an error there. The tables are printed by

    runs/time_checks.sh
    taskset -c 0,1 runs/time_checks.sh

On 8 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic |
|---|---|---|---|---|---|---|---|
| hadra_tap_1 | 5 (pass) | 5 (pass) | 1 (pass) | 1 (pass) | 2 (pass) | 1 (n/a) | 0 (error) |
| hadra_xor2_1 | 5 (pass) | 6 (pass) | 1 (pass) | 1 (pass) | 2 (pass) | 1 (pass) | 3 (pass) |
| hadra_xor2_2 | 4 (pass) | 6 (pass) | 1 (pass) | 1 (pass) | 2 (pass) | 1 (pass) | 3 (pass) |

On 2 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic |
|---|---|---|---|---|---|---|---|
| hadra_tap_1 | 5 (pass) | 7 (pass) | 1 (pass) | 1 (pass) | 1 (pass) | 1 (n/a) | 0 (error) |
| hadra_xor2_1 | 6 (pass) | 7 (pass) | 2 (pass) | 2 (pass) | 2 (pass) | 2 (pass) | 8 (pass) |
| hadra_xor2_2 | 6 (pass) | 8 (pass) | 2 (pass) | 2 (pass) | 2 (pass) | 2 (pass) | 8 (pass) |

In the whole run the other checks took, on 8 and on 2 cores: spec (the drive benches at tt and ss) 10 and 25 s, faults (the VPWR fault, one copy and one lvs) 3 and 3 s, rebuilt, lock, goals and the open items under 1 s.
