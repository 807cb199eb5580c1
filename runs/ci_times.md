# CI times

These are the times of the build, characterisation, sampler block, tests, sizing re-simulations and sign-off of hadra_xor2_1, hadra_xor2_2 and hadra_tap_1, measured on this 8-core machine and on two of its cores under `taskset -c 0,1`. The .ci/run figures come from fresh clones of main at commit 9a8db01, the sizing loop and the cells it sized, run on 2026-12-20 with an empty HOME, one after the other on an otherwise idle machine. The per-cell sign-off tables further down come from commit cf69b56 in the working copy and were not measured again.

## .ci/run stages

Each stage prints its own time. The figures come from

    CI=true bash .ci/run
    CI=true taskset -c 0,1 bash .ci/run

| stage | 8 cores (s) | 2 cores (s) | core-minutes at 2 cores | budget (core-minutes) |
|---|---|---|---|---|
| install and tool check | 0 | 1 | 0.0 | |
| paint and LEF (`make cells`) | 3 | 2 | 0.1 | 4, with extraction |
| extract (`make extract`) | 3 | 3 | 0.1 | (above) |
| characterisation, two corners (`make lib`) | 114 | 178 | 5.9 | 20 |
| place and route of the sampler (`make block`) | 5 | 5 | 0.2 | 6 |
| tests (`make test`, 583 tests: 581 passed and two listed misses) | 342 | 343 | 11.4 | 6, and the sizing loop's share below |
| re-simulation of the sized cells (`make resim`) | 100 | 91 | 3.0 | (the sizing loop's share) |
| `signoff run`, faults included | 42 | 73 | 2.4 | 50 |
| whole .ci/run | 610 | 696 | 23.2 | 120 (60 minutes on 2 cores) |

Core-minutes are the wall time times the two cores, an upper bound on the work. Each figure is a single run. The test stage runs one test file at a time, so it takes as long on 8 cores as on 2. An earlier pair of runs at d649a3d, whose loop tests still ran the drive bench on the committed hadra_xor2_2, took 566 s on 8 cores and 724 s on 2.

## Sizing loop

The loop's share of CI is the short loop run on hadra_xor2_1 (loop_runs-2.1 in tests/loop_runs.test, 14 candidates against a starting simplex of 11) and `make resim` on both sized cells.

| part | wall at 2 cores (s) | core-minutes, wall times two | core-minutes, CPU time |
|---|---|---|---|
| short loop run, 14 candidates and two screens, 76 ngspice processes | 115 | 3.8 | 2.8 |
| `make resim`, hadra_xor2_1 (11 s) and hadra_xor2_2 (79 s) | 91 | 3.0 | 1.5 |
| the loop's share | 206 | 6.8 | 4.3 |

That is within the 10 core-minutes that the loop may spend in CI. The wall times come from the 2-core .ci/run above. The CPU times come from the same commands run apart under `taskset -c 2,3` on the same machine at d649a3d (short run 111 s wall and 165 s of CPU, `make resim` 90 s wall and 89 s of CPU). hadra_xor2_2 costs more because its measurement also runs the drive bench at tt and ss, and its re-simulation first measures the committed hadra_xor2_1 with the same bench.

The rest of tests/loop_runs.test measures single candidates and runs the decks that check the loop's figures. The whole file, short run included, took 208 s of wall time and 4.4 core-minutes of CPU under `taskset -c 2,3` at 9a8db01. Without it the test stage takes about 135 s at 2 cores, 4.5 core-minutes against its budget of 6, so the loop's tests and `make resim` together spend about 10 core-minutes by wall time and 5.9 by CPU time.

## Characterisation

`make lib` runs one job for each cell and corner, each a chain of single-threaded ngspice processes, so it uses four cores at most. The characteriser prints the processes, transients and time of each job. On 2 cores:

| cell | corner | processes | transients | time (s) |
|---|---|---|---|---|
| hadra_xor2_1 | tt | 4 | 29 | 53.9 |
| hadra_xor2_2 | tt | 4 | 29 | 94.3 |
| hadra_xor2_1 | ss | 4 | 29 | 57.8 |
| hadra_xor2_2 | ss | 4 | 29 | 83.5 |

Together that is 290 s, or 4.8 core-minutes. The transients step at a two-thousandth of their window, twice as finely as before, which made `make lib` under `taskset -c 0,1` take 168 s against 98 s at a thousandth in a comparison run on this machine. At this rate the two cells take 4.8 of the 20 core-minutes that the stage may spend on the plan's ten cells, a little over their share of 4, so the next cells must be characterised more cheaply or the plan's budget revisited. A shorter window is no way out: at ten times the slowest edge in place of twenty, with a thousand steps, no delay or slew table moved by more than 0.5 % of its largest entry, but small fall energies moved by up to 35 % (tt) and 78 % (ss) of theirs. On 8 cores the same jobs took 73.8 to 113.6 s each, 378 s in all, because four jobs ran side by side. Each job's probe takes three processes, because its first 2 ms window is more than 40 times the slowest edge at both corners, so the window is found again from that edge before the second load is run.

## Sign-off checks per cell

Each logic cell ran with hadra_tap_1, which drc and abutment place beside it, so its drc and abutment times include the tap. Checks run side by side, so the times overlap and do not add up. The tap has no output, so logic and arcs have nothing to judge when it runs alone and report an error there. The tables are printed by

    runs/time_checks.sh
    taskset -c 0,1 runs/time_checks.sh

On 8 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic | arcs |
|---|---|---|---|---|---|---|---|---|
| hadra_tap_1 | 5 (pass) | 5 (pass) | 1 (pass) | 1 (pass) | 2 (pass) | 1 (n/a) | 0 (error) | 0 (error) |
| hadra_xor2_1 | 5 (pass) | 6 (pass) | 1 (pass) | 1 (pass) | 2 (pass) | 1 (pass) | 2 (pass) | 3 (pass) |
| hadra_xor2_2 | 6 (pass) | 6 (pass) | 2 (pass) | 2 (pass) | 2 (pass) | 1 (pass) | 2 (pass) | 4 (pass) |

On 2 cores (seconds):

| cell | drc | abutment | lvs | pex | lef | original | logic | arcs |
|---|---|---|---|---|---|---|---|---|
| hadra_tap_1 | 10 (pass) | 6 (pass) | 2 (pass) | 2 (pass) | 3 (pass) | 2 (n/a) | 0 (error) | 0 (error) |
| hadra_xor2_1 | 10 (pass) | 7 (pass) | 2 (pass) | 1 (pass) | 2 (pass) | 2 (pass) | 8 (pass) | 10 (pass) |
| hadra_xor2_2 | 6 (pass) | 10 (pass) | 2 (pass) | 2 (pass) | 3 (pass) | 2 (pass) | 10 (pass) | 10 (pass) |

In the whole run of .ci/run the other checks took, on 8 and on 2 cores: spec (the drive and supply benches at tt and ss) 13 and 38 s, liberty 1 and 2 s, faults (the VPWR fault, one copy and one lvs) 3 and 4 s, and rebuilt, lock, goals and the open items under 1 s.
