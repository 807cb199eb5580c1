# CI times

These are the times of the build and sign-off of hadra_xor2_1, hadra_xor2_2 and hadra_tap_1, measured on this 8-core machine and on two of its cores under `taskset -c 0,1`. The .ci/run figures come from fresh clones of main, run with an empty HOME; the per-cell tables come from the working tree after `make extract`.

## .ci/run stages

Each stage prints its own time. The figures come from

    CI=true bash .ci/run
    CI=true taskset -c 0,1 bash .ci/run

| stage | 8 cores (s) | 2 cores (s) | core-minutes at 2 cores | budget (core-minutes) |
|---|---|---|---|---|
| install and tool check | 0 | 0 | 0.0 | |
| paint and LEF (`make cells`) | 5 | 6 | 0.2 | 4, with extraction |
| extract (`make extract`) | 2 | 3 | 0.1 | (above) |
| tests (`make test`, 69 tests and 1 listed miss) | 25 | 22 | 0.7 | 6 |
| characterisation, two corners | not built | not built | | 20 |
| place and route | not built | not built | | 6 |
| `signoff run`, faults included | 27 | 53 | 1.8 | 50 |
| whole .ci/run | 59 | 84 | 2.8 | 120 (60 minutes on 2 cores) |

Core-minutes are the wall time times the two cores, an upper bound on the work. The sign-off figure of the plan was a first guess; the three cells take 1.8 core-minutes of it, of which the drive benches (spec, two cells at two corners) take most. The test stage took 25 s on 8 cores and 22 s on 2. Each figure is a single run, so that spread is run-to-run noise and not an effect of the core count.

## Sign-off checks per cell

Each logic cell ran with hadra_tap_1, which drc and abutment place beside it, so its drc and abutment times include the tap. Checks run side by side, so the times overlap and do not add up. The tap has no output, so logic has nothing to simulate alone and reports an error there. The tables are printed by

    runs/time_checks.sh
    taskset -c 0,1 runs/time_checks.sh

On 8 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic |
|---|---|---|---|---|---|---|---|
| hadra_xor2_1 | 7 | 10 | 1 | 1 | 2 | 1 | 4 |
| hadra_xor2_2 | 6 | 10 | 2 | 2 | 3 | 2 | 4 |
| hadra_tap_1 | 8 | 8 | 1 | 1 | 2 | 2, nothing compared | error, no output |

On 2 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic |
|---|---|---|---|---|---|---|---|
| hadra_xor2_1 | 9 | 11 | 3 | 3 | 4 | 3 | 13 |
| hadra_xor2_2 | 9 | 16 | 4 | 3 | 4 | 4 | 10 |
| hadra_tap_1 | 8 | 11 | 2 | 2 | 3 | 3, nothing compared | error, no output |

In the whole run the other checks took, on 8 and on 2 cores: spec (the drive benches at tt and ss) 18 and 42 s, faults (the VPWR fault, one copy and one lvs) 8 and 9 s, rebuilt, lock, goals and the open items under 1 s.
