# CI times

These are the times of the build, characterisation, sampler block, tests, sizing re-simulations and sign-off of hadra_xor2_1, hadra_xor2_2, hadra_lingh_1, hadra_hypq_1, hadra_r3_1, hadra_rq3_1 and hadra_tap_1, measured on this 8-core machine. The .ci/run figures come from two fresh clones of main at commit 15812fc, each with an empty HOME, run at the same time on 2026-12-21: one under `taskset -c 2-7` (six cores) and one under `taskset -c 0,1` (two cores). Each shared the machine with the other, so the figures are an upper bound. The per-cell sign-off tables further down come from commit cf69b56 in the working copy and were not measured again, so they hold no row for the later cells.

## .ci/run stages

Each stage prints its own time. The figures come from

    CI=true taskset -c 2-7 bash .ci/run
    CI=true taskset -c 0,1 bash .ci/run

| stage | 6 cores (s) | 2 cores (s) | core-minutes at 2 cores | budget (core-minutes) |
|---|---|---|---|---|
| install and tool check | 1 | 1 | 0.0 | |
| paint and LEF (`make cells`) | 7 | 6 | 0.2 | 4, with extraction |
| extract (`make extract`) | 3 | 5 | 0.2 | (above) |
| characterisation, two corners (`make lib`) | 848 | 1514 | 50.5 | 20 |
| place and route of the sampler (`make block`) | 28 | 33 | 1.1 | 6 |
| tests (`make test`, 724 tests: 719 passed and five listed misses) | 812 | 798 | 26.6 | 6, and the sizing loop's share below |
| re-simulation of the sized cells (`make resim`) | 377 | 346 | 11.5 | (the sizing loop's share) |
| `signoff run`, faults included | 307 | 435 | 14.5 | 50 |
| whole .ci/run | 2383 | 3138 | 104.6 | 120 (60 minutes on 2 cores) |

Core-minutes are the wall time times the two cores, an upper bound on the work. Each figure is a single run. The whole run on 2 cores took 52 minutes of its 60. Before hadra_rq3_1, at 4c8a0dd, it took 1342 s on 2 cores, and at d6547d3 952 s on 8.

The characteriser's own figures of the 2-core run add up to 2441 s of one core for the six logic cells at both corners, 40.7 core-minutes against the 20 that the plan gives ten cells (pending row plan:char:budget). hadra_rq3_1 alone takes 607 s at tt and 784 s at ss: 23 processes at each corner, 16 of them decks of its 256 leakage states, and 32 transients of 32 edge instances each. The test stage, at 26.6 core-minutes, is over its budget of 6 together with the sizing loop's share below, and the stages that grow with each cell (characterisation, tests, re-simulation) leave about 8 minutes of the 60 on 2 cores for the four cells and the adder still to come.

## Sizing loop

The loop's share of CI is the short loop run on hadra_xor2_1 (loop_runs-2.1 in tests/loop_runs.test, 14 candidates against a starting simplex of 11) and `make resim` on the four sized cells.

| part | wall at 2 cores (s) | core-minutes, wall times two |
|---|---|---|
| short loop run, 14 candidates and two screens, 76 ngspice processes (at 9a8db01) | 115 | 3.8 |
| `make resim`: hadra_xor2_1 (10 s), hadra_xor2_2 (63 s), hadra_lingh_1 (43 s) and hadra_hypq_1 (42 s) | 159 | 5.3 |
| the loop's share | 274 | 9.1 |

That was within the 10 core-minutes that the loop may spend in CI. At 15812fc `make resim` of the six sized cells took 346 s on 2 cores (11.5 core-minutes by wall time), hadra_rq3_1 about 200 s of it, so the loop's share is now over its 10 core-minutes. The `make resim` figures come from the 2-core .ci/run at c03d96c. The short run was timed alone at 9a8db01 and not again; it runs the same 14 candidates of hadra_xor2_1 today. At 9a8db01 its CPU time was 2.8 core-minutes, under the 3.8 of its wall time, and `make resim` of the two XOR2 cells took 1.5 core-minutes of CPU against 3.0 by wall time.

loop_runs-3.2 and loop_runs-3.3 now measure the committed vector of each sized cell once more, four in all, which adds about 85 s of one core for the two new cells to the test stage. The whole of tests/loop_runs.test was last timed alone at 9a8db01 (208 s of wall time under `taskset -c 2,3`), with two cells.

## Characterisation

`make lib` runs one job for each cell and corner, each a chain of single-threaded ngspice processes. The characteriser prints the processes, transients and time of each job. In the 2-core .ci/run at c03d96c:

| cell | corner | processes | transients | time (s) |
|---|---|---|---|---|
| hadra_xor2_1 | tt | 4 | 29 | 46.1 |
| hadra_xor2_2 | tt | 4 | 29 | 65.5 |
| hadra_lingh_1 | tt | 5 | 30 | 89.1 |
| hadra_hypq_1 | tt | 5 | 30 | 90.7 |
| hadra_xor2_1 | ss | 4 | 29 | 56.9 |
| hadra_xor2_2 | ss | 4 | 29 | 68.7 |
| hadra_lingh_1 | ss | 5 | 30 | 112.7 |
| hadra_hypq_1 | ss | 5 | 30 | 106.1 |

Together that is 636 s, or 10.6 core-minutes, against the stage's 338 s of wall time on two cores. Each four-input cell needs two table processes where an XOR2 needs one, because a scan of its side states adds one. The transients step at a two-thousandth of their window, which made `make lib` under `taskset -c 0,1` take 168 s against 98 s at a thousandth in a comparison run of the two XOR2 cells. A shorter window is no way out: at ten times the slowest edge in place of twenty, with a thousand steps, no delay or slew table moved by more than 0.5 % of its largest entry, but small fall energies moved by up to 35 % (tt) and 78 % (ss) of theirs. Each job's probe takes three processes, because its first 2 ms window is more than 40 times the slowest edge at both corners, so the window is found again from that edge before the second load is run.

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
