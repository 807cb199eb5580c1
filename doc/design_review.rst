Design review
=============

The design of hadra follows its plan as changed by the fifteen findings of
"Design review of the hadra plan" and by the two cases of "Cases from a second
review of the plan". The table below gives, for each of them, the case that
fails, the change made to the design and the test or run that covers it. The
second review gave no severities, so its cases are not rated.

The status column takes one of three values. **In place** means that the fix
is in the design and every test or run that covers it exists. **Partly in
place** means that part of the fix or of its coverage exists and the rest is
not built yet. **Not built yet** means that the fix belongs to a part of hadra
that does not exist yet, and the folder where it will be built is named.
"Sign-off" means ``signoff run signoff/hadra.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 26 26 14 8

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - 1
     - pdngen puts VDD on VGND rails in hadra_dbl rows
     - high
     - Once double-height rows exist, the stock PDN script reads each 5.44 um
       row as VGND below and VDD above and so drives the VGND rail at
       16.32 um with VDD, shorting the supplies with no warning.
     - The block draws its met1 rails with its own PDN script at fixed
       heights: VGND at the core bottom plus 5.44 k um and VPWR at the core
       bottom plus 2.72 + 5.44 k um.
     - block/pdn.tcl draws the rails and checks them before it writes its
       database. tests/block.test, block-1.1, reads the net of every met1
       rail of build/block/2_pdn.odb, and block-1.2 runs the platform's
       followpins grid on the same floorplan and fails on the VPWR rail at
       16.32 um. block-1.3 to block-1.6 refuse rails cut at the straps,
       5 nm high, 0.47 um wide or missing. The routed check of sign-off
       runs DRC and LVS on the sampler block.
     - in place
   * - 2
     - The stock resizer stops or inserts 1.8 V buffers
     - high
     - With every kit logic cell excluded the resizer steps stop with
       RSZ-0022, and with one kit buffer allowed they put buffers with
       pfet_01v8_hvt pull-ups, dead at 0.5 V, on every port.
     - The block flow runs no resizer step.
     - block/route.tcl lists the masters of the final database and stops
       on any kit cell other than tapvpwrvgnd_1, fill and conb_1.
       tests/block.test, block-2.1 to block-2.6, runs that check on
       build/block/6_final.odb, which must pass, and on copies with a kit
       decap or buffer added, which must fail.
     - in place
   * - 3
     - A pfet_01v8_lvt pull-up cannot be overcome at fs
     - high
     - At fs and 25 C an off pfet_01v8_lvt leaks more than an on minimum
       nfet_01v8_lvt carries, so a minimum inverter's low output sits near
       0.49 V, while tt and ss show only millivolts and the sizing loop would
       accept it.
     - pfet_01v8_lvt is offered only in pull-up stacks two or more high, at
       most three flavour patterns a cell (sizing/NAME.tcl). Every
       candidate, whatever its flavours, must hold full rail in DC at ff, sf
       and fs, at -40 C, 25 C and 100 C, and a pattern with lvt pull-ups is
       screened first (row L3). Both sized cells use pfet_01v8 only, since
       the screen refused each lvt pattern.
     - loop_runs-1.3 in tests/loop_runs.test logs the 0.42/0.42 um lvt
       inverter infeasible at 0.494 V at fs and -40 C. The full-rail test in
       ``make check`` (tests/skew.test) runs every logic cell at ff, sf and
       fs. It found the first hadra_xor2_1 at 0.089 V at fs and 100 C;
       sized by the loop the cell passes skew-4.4, and loop_runs-1.2 logs
       the first vector infeasible with that corner.
     - in place
   * - 4
     - Finger folding leaves fingers under the 0.42 um model bin
     - medium
     - A 0.70 um nfet group passes a check on its total width, is folded into
       two 0.35 um fingers, passes LVS once the fingers merge, and stops
       ngspice with "could not find a valid modelname".
     - A group of width W is folded into n = ceil(W / Wmax) fingers, and the
       painter refuses a width vector with W / n under 0.42 um before it
       paints anything.
     - tests/fold.test at the painter's own limits of 0.515 um (nfet) and
       1.00 um (pfet): 0.70 um is refused as "finger 0.35 um", 0.52 um is
       refused, 2.05 um and 3.99 um fold into four fingers none above the
       limit and summing to the group, and a width off the grid is refused.
       tests/paint.test has the build refuse a 0.41 um finger. The loop
       checks every vector against the generator's finger counts before it
       paints (row L5): loop-3.1 and loop-3.8 in tests/loop.test log a
       0.70 um nfet group as "finger 0.35 um" with neither Magic nor ngspice
       run, and the planted fault loop_finger_check_gone must fail them.
     - in place
   * - 5
     - The hand-written CDL goes stale when the loop moves a width
     - medium
     - After the loop commits a new width the painter draws it but the CDL
       keeps the old one, so LVS fails after every sizing run.
     - The CDL holds one named device line per device group, and only its
       w= values are rewritten from sizes.tcl by sizing/apply.tcl. The
       topology stays hand-written.
     - sizing/apply.tcl rewrites the w=, and for a pfet_01v8_lvt group the
       model and l=, of every named device line from sizes.tcl, and refuses
       a group without a line or a line without a group. loop-7.1 holds
       every committed CDL equal to its rewrite from sizes.tcl, and
       loop-7.2 to 7.7 refuse bad inputs. Every candidate of the loop is
       extracted and matched against its own CDL (row L1). All 60
       candidates of hadra_xor2_1 and the 53 of hadra_xor2_2 that reached
       extraction passed the match, and the lvs check of sign-off matches
       the sized cells.
     - in place
   * - 6
     - Energy tables subtract C V\ :sup:`2` on both output edges
     - medium
     - Subtracting the load's C V\ :sup:`2` from the rise and the fall makes
       the energy of a minimum buffer into 20 fF negative, so the energy
       comparison of sign-off fails on every output.
     - The characteriser subtracts C V\ :sup:`2` only on the output rise,
       where VPWR charges the load.
     - tests/char.test, char-9.x: a minimum buffer into 20 fF at tt, its
       internal energy on each edge from the characteriser's own deck
       against a separate deck that integrates the supply current
       (tests/cases/char_buffer_energy.sp), each edge within 5 %, and rise
       plus fall within 5 % of 0.58 fJ. The energy check of sign-off's arcs
       passes on both cells at both corners.
     - in place
   * - 7
     - gmin distorts leakage at the slow corner
     - medium
     - A gmin of 1e-15 S makes the leakage of a minimum inverter at ss and
       -40 C 5 to 12 times too high, and decks that differ from sign-off in
       gmin fail its leakage comparison at ss.
     - gmin = 1e-18 S is set once, in char/options.spice. Every deck of the
       project includes that file, and signoff/hadra.toml names it as the
       [spice] include of sign-off, so both read the same value and there is
       no second copy to keep equal.
     - The header of every sign-off deck includes char/options.spice (seen
       in build/signoff/hadra/spec/drive_xor2_1/tt/header.spice).
       tests/char.test, char-10.x: the leakage of a minimum inverter at ss
       and -40 C from the characteriser's leakage deck agrees within 5 % at
       1e-18 S and 1e-21 S in both input states, and moves by more than
       5 % at 1e-15 S, which shows that the copied option takes effect.
       The leakage check of sign-off's arcs passes at both corners.
     - in place
   * - 8
     - One ngspice process per measurement exceeds the budget
     - high
     - Loading the kit's models takes 5 to 7 s per process against 0.1 to
       0.4 s per transient, so running each of about 9,200 transients in its
       own process would take about 14 core-hours.
     - The characteriser runs four ngspice processes per cell and corner
       (three that probe, one for the tables) and steps through its
       transients inside each, altering each input source and load between
       runs. The
       slowest side state is picked by a scan at the middle grid point
       where an arc has more than one, and energy comes from the delay
       transients.
     - ``make lib`` prints processes, transients and time for each cell
       and corner: 4 processes and 29 transients each, 1.4 core-minutes
       for both xor2 cells at both corners on two cores (runs/ci_times.md).
       tests/char.test, char-1.x, holds the slowest-state choice.
       hadra_r3_1 takes 7 processes and 32 transients at each corner, 116 s
       and 121 s of one core. hadra_rq3_1 takes 23 processes (16 of them
       leakage decks, row V2) and 32 transients at each corner, 645 s at
       tt and 837 s at ss, and the six cells 2753 s, 45.9 core-minutes
       against the plan's 20 (``make views`` at the commit that added
       hadra_rq3_1); the pending row plan:char:budget keeps that open.
     - partly in place
   * - 9
     - CI was budgeted for 8 cores only
     - high
     - Work that fits in 60 minutes on 8 cores takes about three times as
       long on a 2-core machine.
     - The CI budget is set in core-minutes and measured under
       ``taskset -c 0,1``.
     - .ci/run and each make stage print the wall time and core count. A
       whole .ci/run under ``taskset -c 0,1`` took 724 s at d649a3d, with
       the characteriser, the block, the sizing loop's tests and
       re-simulations and sign-off (runs/ci_times.md).
     - in place
   * - 10
     - The flavour search multiplies into days per cell
     - medium
     - One Nelder-Mead run for every combination of pull-up flavours is
       2\ :sup:`G` runs, which for hadra_rq3_1 comes to about 170
       core-hours.
     - At most three flavour patterns are searched per cell, and each cell
       states its evaluation count and expected hours.
     - sizing/hadra_xor2_1.tcl and sizing/hadra_xor2_2.tcl state the count
       (60 evaluations a pattern) and the seconds a candidate, and the loop
       prints patterns, count and expected core-hours before it starts and
       rows, ngspice decks and elapsed time at the end (runs/sizing/).
       sizing/hadra_r3_1.tcl states 60 a pattern at 42 s a candidate, 2.10
       core-hours for three patterns, and runs/sizing/hadra_r3_1.csv holds
       60 evaluations of the one pattern that passed its screen.
       sizing/hadra_rq3_1.tcl states 40 a pattern at 100 s a candidate (one
       evaluation of the start, measured before the run), 3.33 core-hours
       for three patterns, and runs/sizing/hadra_rq3_1.csv holds 40
       evaluations of the one pattern that passed its screen, in 1778 s on
       six workers (runs/sizing/hadra_rq3_1.md). loop-5.4 and loop-10.x in
       tests/loop.test and loop_runs-2.1 test that the loop holds to its
       count, and ``make resim`` holds the row of hadra_rq3_1.
     - in place
   * - 11
     - The supply sweep had no time bound
     - medium
     - A minimum inverter holds full rail in DC at ss and -40 C down to
       0.09 V, where one edge takes about 0.3 s, so a DC figure says nothing
       about operation and a transient with a fixed window cannot settle.
     - vmin is found with a Gray-code transient that holds each input vector
       for 100 times the cell's slowest delay in its own Liberty at that
       corner, and every bench window is sized from measured delays.
     - benches/supply.tcl prints vmin_v with dc_vmin_v beside it, each step
       taken from the characterised Liberty. tests/supply.test, supply-13.x,
       runs a deck of its own (tests/cases/supply_check_walk.sp) that does
       not use the bench. It walks hadra_xor2_1 at ss with the bench's step
       and load, and must fail 10 mV under vmin_v and pass at every 10 mV
       from vmin_v to 0.50 V (runs/supply_xor2.md). hadra_xor2_2 has no
       such second simulation yet.
     - in place
   * - 12
     - The 2 % re-simulation compared two different extractions
     - medium
     - If the loop extracts with Magic directly while Liberty and sign-off
       use ``signoff extract``, the re-simulation either repeats the loop's
       own extraction and cannot fail, or uses the other one and misses 2 %
       on a correct optimum.
     - Every candidate is extracted with ``signoff extract`` and
       ``-D layout_dir=FOLDER -D cdl_dir=FOLDER``, the extraction that the
       characteriser and sign-off read.
     - ``make resim`` in ``make check`` repaints, extracts and measures each
       committed width vector and fails unless J is within 2 % of its
       logged row (loop-8.x hold the limit both ways). The pin delay
       against the Liberty is loop_runs-3.3 (row L4).
     - in place
   * - 13
     - A tool crash had no outcome in the loop
     - medium
     - A crash in Magic, extraction or ngspice either aborts the search or
       leaves a row without J for the search and the selection to trip on.
     - A crash is logged as an infeasible candidate with the tool's message
       and J = inf, and a log with no feasible row is an error.
     - loop_runs-1.5 puts a stand-in ngspice that exits 139 on PATH: both
       candidates are logged infeasible with the message and the second
       still runs. loop-1.4 fails the selection on a log with no feasible
       row, and loop-1.5 to 1.12 on garbled, cut and missing logs.
     - in place
   * - 14
     - Sign-off cannot abut single-height kit cells to a double-height cell
     - medium
     - With single-height kit cells named in library.abuts, sign-off's
       abutment check placed a 5.44 um cell only among cells of its own
       height and never beside the kit cells.
     - library.abuts is left unset. hadra_tap_1 is drawn on the hadra_dbl
       site and named as the library's tap, so sign-off places each cell
       between taps of its own height. With the kit's single-height tap
       named instead, the abutment check set it in every flip inside the
       5.44 um rows, where its n-well lands beside the nfets. Kit neighbours
       are judged in the routed block, where the kit's taps and fill abut
       every hadra cell.
     - The drc and abutment checks of sign-off on every cell, and its
       routed check on the sampler block. There every cell abuts another
       hadra cell, and the kit's taps and fill on both of its edges in both
       halves of its row, which block/route.tcl checks and
       tests/block.test, block-3.x, holds.
     - in place
   * - 15
     - lvt devices beside the kit's hvt FETs
     - medium
     - Magic's rules keep an lvt FET 0.74 um from an hvt FET (lvtn.9), and
       every kit logic and decap cell has hvt pull-ups, so a kit decap
       beside an lvt gate near the cell edge breaks the rule.
     - The painter refuses an lvt gate whose lvtn, 0.18 um round the gate,
       comes within 0.34 um of the left or right cell edge, which keeps it
       the 0.38 um that KLayout's lvtn.9 asks from the hvtp that a kit tap
       or fill cell draws from 1.25 um above its VGND rail. In a block only
       tap and fill cells sit beside hadra cells.
     - The drc and abutment checks of sign-off on every cell, block-2.3 of
       tests/block.test, which must fail on a decap, and the routed DRC of
       sign-off, where every cell abuts the kit's taps and fill.
     - in place
   * - Case 1
     - The sizing loop treats input capacitance as free
     - not rated
     - Doubling a cell's input devices speeds its first stage while the
       ideal source pays for the added gate charge, so J falls and the wider
       vector wins, although the cell that drives the pin in the adder
       becomes slower and spends more energy.
     - The loop drives each input through a fixed minimum inverter
       (nfet_01v8_lvt 0.42 um, pfet_01v8 0.84 um) from a 50 ns ramp, takes
       delay from that inverter's input and counts its supply energy in E.
     - loop_runs-1.6: doubling the four A and B pull-ups of hadra_xor2_1
       from 0.48 to 0.96 um lowers the pin-driven figure from 193.9 to
       183.6 fJ ns but raises the loop's J from 335.4 to 344.6 fJ ns, so
       the wider vector is not preferred. loop_runs-3.1 holds the loop's
       delay, pin delay, pin slew and energy of one edge within 0.5 % of a
       deck of its own (tests/cases/loop/check_edge.sp).
     - in place
   * - Case 2
     - Nothing made hadra_xor2_2 twice as strong as hadra_xor2_1
     - not rated
     - Both cells are sized for least J at the same input ramp and load, so
       if the best hadra_xor2_1 vector fits inside its cap the loop writes
       the same widths for hadra_xor2_2, which then has the drive of the
       smaller cell.
     - hadra_xor2_2 drives X through an output inverter of two fingers
       (2 x 0.42 um nfet, 2 x 1.00 um pfet), where hadra_xor2_1 drives X
       straight from its AOI21. Its delay grows with load at 0.20 to 0.25
       times the rate of hadra_xor2_1 (runs/drive_xor2.md). The loop
       accepts a hadra_xor2_2 candidate only if its load slope from the
       drive bench is at most half that of the committed hadra_xor2_1 on
       both output edges at tt and at ss.
     - The goals xor2_2_rise_slope_ratio and xor2_2_fall_slope_ratio of
       sign-off, at tt and at ss, through benches/drive.tcl.
       tests/liberty.test, liberty-4.1, holds the same ratio in the
       committed Liberty of both corners. loop_runs-1.7 keeps a candidate
       at a ratio of 0.5 and refuses one at 0.501, and loop-9.x hold the
       choice of the worst edge and corner.
     - in place

Found while drawing
-------------------

Drawing the first cells and routing the first block showed five more
cases, each met on this machine by the check named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 26 26 14 8

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - D1
     - lvtn at the top and bottom edges breaks lvtn.2 with the cell above
       or below
     - high
     - With the nfets 0.235 um from VGND, as the kit's frame places them,
       their lvtn reaches the cell edge. Sign-off's abutment check set
       cells above and below at offsets where the lvtn of one ends 0.28 um
       from the lvtn of the other, under the 0.38 um of lvtn.2.
     - The nfets start 0.37 um from VGND, so that lvtn stops 0.19 um inside
       the top and bottom edges and meets any neighbour at 0.38 um or more.
       The widest nfet finger is therefore 0.515 um, not the 0.65 um of the
       kit's frame, and nfet groups from 0.52 to 0.83 um cannot be reached.
       The painter refuses a gate whose lvtn comes nearer an edge.
     - The abutment and drc checks of sign-off on every cell.
     - in place
   * - D2
     - The logic check steps far faster than the cells switch
     - medium
     - With no Liberty, sign-off's logic check holds each vector 6 ns,
       while hadra_xor2_2 takes 25.5 us into 4 fF at ss, so 24 of 48 steps
       differed at each corner.
     - The logic check takes its step from the corner's Liberty, which
       each [[corner]] of signoff/hadra.toml names in build/lib. The
       stand-in step_ns of 540 us was removed from signoff/hadra.toml
       when the characterised Liberty landed. In the sign-off run of
       ``make check`` at 3668223, the ten-step logic transients at ss
       lasted 0.93 ms (hadra_xor2_1) and 1.29 ms (hadra_xor2_2).
     - The logic check of sign-off at tt and ss, with the Liberty of
       build/lib.
     - in place
   * - D3
     - Magic reads the properties of a new cell in lambda
     - medium
     - Magic 8.3 takes FIXED_BBOX and the mask hints of a new cell in
       0.01 um units, not the 0.005 um internal units of the box command,
       so the first cell came out with a boundary of 4.6 by 10.88 um and
       doubled implants.
     - The painter converts property values at 0.01 um, and every implant
       edge of the frame lies on the 0.01 um grid.
     - The lef check of sign-off (size against the layout).
     - in place
   * - D4
     - A saved .mag loses the implant frame
     - medium
     - Magic 8.3 writes the mask hints of a painted cell into its GDS but
       not into the .mag that it saves, so a GDS written again from
       build/mag/hadra_xor2_1.mag had NSDM and PSDM only round the
       diffusion, not the full-width frame that abuts the kit's cells.
     - The build saves each .mag as a read-only view of the cell's GDS
       (``gds readonly``), so that Magic writes the painted GDS back
       unchanged.
     - tests/views.test writes a GDS from each saved .mag and compares
       every layer with the painted GDS; a GDS without its NSDM must be
       told apart.
     - in place
   * - D5
     - hadra_tap_1's implants sat 5 nm too near the kit's fill
     - medium
     - Routed beside the kit's fill, hadra_tap_1 kept its psdm 0.375 um
       below the fill's psdm and its nsdm 0.375 um above the fill's nsdm,
       across the cell edge, under the 0.38 um of nsdm.1 and psdm.1.
       Sign-off's abutment check sets hadra cells only beside each other,
       where the frames line up, so it could not see this.
     - The tap's psdm stops at 0.97 um and its nsdm starts at 1.40 um from
       each outer edge, 0.385 um from the kit frame's implant edges.
     - The routed check of sign-off on the sampler block, where
       hadra_tap_1 abuts kit fill in both halves.
     - in place

Repairs after the first review of the drawn cells
-------------------------------------------------

A review of the first two cells as they landed found faults in the
project's own code. Each was mended at its cause and is held by the tests
named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - R1
     - The drive bench took a run with an error inside .control, or a
       non-zero exit after its data rows, as a result, and turned equal
       delays at 4 and 16 fF into a slope of 0, which passes a ratio goal.
     - Any non-zero exit, ngspice Error line or unknown command fails the
       run, and a slope at or below zero is refused with its arc and edge.
     - tests/drive.test, drive-2.x (equal and falling delays on either
       edge) and drive-4.8 to drive-4.12 (stand-in ngspice runs).
   * - R2
     - The bench took each second edge 20 delays after the first, while an
       inner node of hadra_xor2_2 was still settling, so delay_ns read 4 %
       low against a deck that starts from the operating point.
     - Every edge of every arc has its own instance, started from the DC
       operating point.
     - drive-5.1 to drive-5.7 against tests/cases/drive_check_xor2_2.sp
       (delay_ns 0.02 % off, runs/drive_xor2.md), and drive-7.x for the
       20 and 40 delay bounds of the window.
   * - R3
     - hadra::fold gave the rounding remainder to the last finger, so
       2.05 um at 0.515 um ended in a 0.520 um finger.
     - The remainder is spread one grid step a finger and a width off the
       grid is refused.
     - tests/fold.test at the painter's own limits (finding 4).
   * - R4
     - A listed miss that was deleted, renamed or mended left the suite
       passing.
     - tests/all.tcl fails on a listed miss that did not run or now
       passes, and counts it in the closing line.
     - tests/runner.test on the folders ``tests/cases/runner_*``.
   * - R5
     - The view test compared merged regions, which drop text, so a GDS
       with every label stripped compared equal.
     - tests/gds_same.py compares every label by text, layer and position.
     - views-labels and views-moved-label in tests/views.test.
   * - R6
     - B of hadra_xor2_1 and hadra_xor2_2 was labelled off the li1 track
       crossings, and the li under A and X was centred 0.03 um off the
       tracks.
     - The li along each channel runs on the tracks at y = 1.19 and
       4.25 um, every pin holds a 0.17 um square on a crossing, and the
       painter refuses a label off a crossing.
     - tests/pins.test reads each committed LEF through layout/pins.tcl,
       with off-track and short-square cases that must fail, and
       paint-4.x.
   * - R7
     - The build repeated sign-off's Magic DRC with a pattern of its own,
       sizing/widths.tcl repeated what lvs compares, and gmin was set in
       two places held equal by a test.
     - The DRC gate and the widths check are gone, and gmin is set only in
       char/options.spice, which sign-off includes.
     - The drc and lvs checks of sign-off (findings 5 and 7).
   * - R8
     - Adding a cell meant editing the Makefile, the view test, the timing
       script and a hard-coded two-input table in the drive bench.
     - Cell lists come from ``cells/*/``, and the drive bench takes its arcs
       from the logic function in each cell's Verilog model, read by
       char/function.tcl.
     - tests/function.test (a three-input XOR, an AND-OR and a select
       function, with the side states checked) and drive-6.x.
   * - R9
     - The painter's lvtn edge refusal and its "too narrow for a contact"
       refusal had no test.
     - Each is a proc of its own that needs no Magic.
     - paint-2.x (gate edges 0.52 and 0.515 um from either side, 0.37
       and 0.365 um from the top and bottom) and paint-3.x (slots just
       at and just under one cut).

Repairs after the second review
-------------------------------

A second review of the Liberty, the benches and the sampler block as they
landed found the faults below, some by trying the views as a new user
would. Each was mended at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - S1
     - A listed miss counted whenever its test failed. With a stand-in
       ngspice that exits 139 on the fs deck, the full-rail test file
       passed with its one listed miss. A skipped test passed the suite.
     - tests/misses.txt records a pattern for each miss, and a listed test
       counts as its miss only when it fails by a wrong result that
       matches it. An error, a setup or cleanup failure and a skipped test
       fail the suite. The full-rail test is one test a cell and corner.
     - runner-crash (the real tests/skew.test with the stand-in ngspice),
       runner-other, runner-error, runner-setup-cleanup, runner-skipped and
       runner-pattern in tests/runner.test.
   * - S2
     - block-1.3 caught the case, its edit script and the check together,
       so a typo in the case's script passed as the check's refusal.
     - An error in a case's own script is reported as EDIT, which no test
       takes for the check's FAIL, and block-1.3 matches the rail message.
     - block-1.3 and block-1.8 (tests/cases/block/broken.tcl) in
       tests/block.test.
   * - S3
     - On a cell with two outputs, the C V2 of every output that rose was
       counted as internal energy of the arc's own output, so the stand-in
       X = A, Y = A gave 5.37 fJ for each output's rise against 0.37 fJ
       for the whole cell.
     - Every output is read around each edge, and the C V2 of every output
       that rose is taken off once. An output measured switching alone
       keeps its edge's energy, and an output measured with others keeps
       what is left after their entries. The tables step at a
       two-thousandth of the window, because at a thousandth the 45 aJ
       rise of a stand-in AND-OR cell came out 5.5 % low.
     - char-14.x, char-15.x and char-16.x in tests/char.test, each against
       a check deck of its own in tests/cases/, and char-17.x for the
       attribution rule.
   * - S4
     - The vmin cross-check ran the bench's own walk again at the two
       supplies that its bisection had already judged.
     - A deck of its own, tests/cases/supply_check_walk.sp, walks
       hadra_xor2_1 at ss with the step and load from the Liberty.
     - supply-13.x in tests/supply.test (row 11).
   * - S5
     - Row D2 said that step_ns was set in signoff/hadra.toml, where it had
       been removed.
     - Row D2 now says that the logic check takes its step from the
       Liberty.
     - Row D2.
   * - S6
     - OpenROAD warned on every cell LEF (NOWIREEXTENSIONATPIN), Icarus
       warned on rtl/sampler.v (no timescale), the Liberty had no
       cell_footprint and the LEF rails had no SHAPE ABUTMENT. OpenSTA
       made a black box of each hadra_tap_1 in rtl/sampler.v, with
       warning 198, because the tap has no Liberty cell.
     - The painter drops the obsolete line after Magic's ``lef write`` and
       gives the rails ``port shape abutment``, the Liberty writer derives
       a footprint from the cell name, and the sampler has the models'
       timescale. The floorplan adds the taps, so the netlist holds logic
       cells only.
     - views-lef-read, views-lef-wire-extension, views-lef-shape,
       views-verilog-sampler, views-verilog-mixed, views-sta-sampler and
       views-sta-tap in tests/views.test, and liberty-5.x in
       tests/liberty.test.

Later changes to the plan
-------------------------

The plan took in the full-rail finding while the Liberty and the benches
were built. Cases 1 and 2 and row D1 are in the tables above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Change
     - Covered by
   * - F1
     - The first hadra_xor2_1, all pfet_01v8, held X at 0.089 V with
       A = B = 1 at fs and 100 C, because two off 1.00 um pull-ups leak
       against a stack of two 0.42 um nfet_01v8_lvt. The plan held only
       lvt candidates to full rail.
     - Every candidate of the loop is held to full rail at ff, sf and fs and
       at -40 C, 25 C and 100 C through benches/skew.tcl, and the loop
       measures with the project's bench procedures.
     - loop_runs-1.2 logs the first vector infeasible at fs and 100 C. The
       sized hadra_xor2_1 passes skew-4.4, which has left
       tests/misses.txt.

Review of the sizing-loop design
--------------------------------

One reviewer worked concrete cases through the loop as the plan stood
after the full-rail finding. Each fault was reproduced and the plan
changed. Row L6 was found while the loop was built.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 26 26 14 8

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - L1
     - Extraction refuses every candidate that moves a width
     - high
     - With the schematic path fixed to the committed CDL, ``signoff
       extract`` fails on any candidate whose widths differ.
     - sizing/apply.tcl writes each candidate's CDL into its folder, and
       signoff/hadra.toml reads the schematic from
       "$cdl_dir/{cell}/{cell}.cdl", with cdl_dir = "cells" unless the
       loop passes ``-D cdl_dir=FOLDER``.
     - loop_runs-1.1 extracts a candidate with widths other than the
       committed ones and finds it feasible. loop_runs-2.1, the short CI
       run, logs at least ten feasible rows with moved widths.
     - in place
   * - L2
     - Nelder-Mead stops at the first J = inf and stalls at a start on a
       bound
     - high
     - tcllib's stop test raises a domain error on Inf - Inf, and snapped
       vertices of a start on a bound coincide.
     - The optimiser sees a finite penalty of 1e30 and the log keeps inf.
       Each run starts from a feasible vector inside the bounds, with steps
       of a quarter of each range and at least two grid steps, signed
       toward the wider side.
     - loop-5.1 runs the search through an infeasible vertex of the
       starting simplex to its count, loop-5.2 holds the penalty, loop-4.x
       the signed steps, and loop_runs-2.1 runs the real loop past its first
       stop test (14 candidates against a simplex of 11).
     - in place
   * - L3
     - pfet_01v8_lvt patterns can never give a feasible candidate
     - high
     - The painter draws every gate at L = 0.15 um, where the models have no
       pfet_01v8_lvt bin, and one off lvt pull-up holds a node near 0.48 V
       at fs.
     - Each lvt pattern is screened by one full-rail run of the CDL that
       apply.tcl writes with the model and l = 0.35 um of its flavour, on
       the widest nfets and the narrowest lvt pull-ups. A refused pattern is
       logged with its reason. A pattern that passed would stop the loop
       with an error, because the painter has no 0.35 um gate (pending row
       plan:loop:lvt_gate).
     - loop_runs-1.4 refuses both lvt patterns of hadra_xor2_1 with corner
       and level (0.000 V at fs and -40 C where X should be high, and
       0.488 V at fs and -40 C where it should be low), and loop-7.2 holds
       the model and length that apply.tcl writes.
     - partly in place
   * - L4
     - The 5 % cross-check against the Liberty cannot pass
     - medium
     - Through the input inverter the loop's delay is about 55 ns longer
       than the Liberty's at the pin's slew.
     - The loop also measures delay and slew at the cell's pin in the same
       transient. J keeps the delay from the inverter's input.
     - loop_runs-3.3.CELL holds each committed cell's pin delay to the tt
       Liberty at the pin's slew and 4 fF within 5 %, and loop-6.x hold the
       check itself. The inverter's output is no straight ramp, and the pin
       delay of some arcs lies above 5 % (see tests/misses.txt).
     - partly in place
   * - L5
     - Folding leaves more gaps than the plan named, and generators fix the
       finger count
     - medium
     - nfet groups of 0.52 to 0.83, 1.04 to 1.25, 1.55 to 1.67 and 2.07 to
       2.09 um have no legal fold, and an 0.84 um nfet folds into two
       fingers where hadra_xor2_1 draws one.
     - Each generator states its groups and finger counts (cell_groups),
       hadra::plan refuses a group that folds into another count, and the
       loop's bounds run from n x 0.42 um to n x the finger limit, rounded
       inward.
     - loop-3.2 (1.10 um in the fold gap), loop-3.3 and 3.4 (wrong finger
       counts), loop-3.9 (refused before Magic runs).
     - in place
   * - L6
     - Two pfet fingers cannot be 0.84 um wide
     - medium
     - n x 0.42 um is the lower bound of the plan, but a group folds into n
       fingers only above n - 1 times the finger limit, so a two-finger
       pfet group starts at 1.01 um, and hadra_xor2_2's inv_p at 0.84 um
       folds into one finger.
     - The lower bound is the greater of n x 0.42 um and n - 1 times the
       limit, rounded inward.
     - loop-3.7 and loop-3.10.
     - in place

Found while drawing the initial stage
-------------------------------------

Drawing hadra_lingh_1 and hadra_hypq_1 and adding them to the sampler
block showed the cases below, each met on this machine by the check or
run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 26 26 14 8

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - I1
     - The painter numbered the supply ports for two-input cells only
     - high
     - hadra::frame gave VGND, VNB, VPB and VPWR the port indices 3 to 6,
       which the signal pins of a four-input cell (A1, A2, B1, B2 and H,
       1 to 5) also take. Painted that way, hadra_lingh_1's LEF held no
       PIN for B1, B2 or H, and ``signoff run --only lvs,lef`` failed both
       checks: the LEF's pins disagreed with the CDL's port order, and
       three ports had no PIN.
     - hadra::frame takes the index of VGND as an argument (3 by default)
       and numbers VNB, VPB and VPWR after it, so that every port takes
       its place in the CDL's alphabetical order. Both new generators pass
       6.
     - The lvs and lef checks of sign-off on every cell.
     - in place
   * - I2
     - The kit's a22o and o22a pair their pins differently
     - medium
     - sky130_fd_sc_hd__a22o_1 gives X = A1 & A2 | B1 & B2, where
       hadra_lingh_1 gives H = A2 & B2 | A1 & B1, so the kit bench's
       connection by pin name would compare different functions.
     - benches/kit.tcl names, for each pair, the kit pin that takes the
       role of each hadra pin, and wraps the kit cell in a subckt with the
       hadra pin names.
     - kit-7.1 to 7.4 (the wrapper and its refusals), and kit-7.5, which
       evaluates each kit function through its map in all 16 input states
       against the hadra model.
     - in place
   * - I3
     - The sampler's floorplan had only three tap columns
     - medium
     - The kit's taps sit in both halves of a double row only in the first
       and last double rows of the core, where tapcell adds the taps of the
       boundary rows. The 49.68 um core had three such columns, and a core
       twice as high still had three, while the two new cells need two
       more columns to meet taps and fill on both edges.
     - The core is 77.28 um wide, which gives five columns, and the new
       cells sit in pairs on each side of the fourth and fifth.
     - block-3.1 in tests/block.test on the routed sampler, and the routed
       check of sign-off.
     - in place
   * - I4
     - The block flow ran with no Liberty and warned
     - low
     - block/floorplan.tcl linked rtl/sampler.v with LEF alone, and
       OpenROAD warned ORD-2011 ("LEF master ... has no liberty cell")
       once for each hadra master. Global routing warned GRT-0300, that
       timing is not available.
     - The floorplan and the routing step read the committed typical
       Liberty. The detailed router's DRT-0349 warnings, one for each
       LEF58_ENCLOSURE rule of the platform's technology LEF, remain,
       because that file is the kit's.
     - block-7.1 in tests/block.test finds no warning in the log of any
       step of the block, and block-7.2 finds one in a log that holds it.
     - in place
   * - I5
     - Gates 0.43 um apart break poly.4 where neighbouring fingers differ
       a little
     - high
     - The first hadra_hypq_1 set its gate columns 0.43 um apart. The
       painter draws each finger's diffusion 0.325 um either side of its
       gate, so where neighbouring fingers differ in width, the wider
       one's diffusion ends 0.03 um from the other gate's poly. The
       vectors drawn by hand passed, but the loop's best (neighbours of
       0.71 and 0.69 um, 0.56 and 0.55 um) failed sign-off's drc, abutment
       and routed checks with poly.4 (poly to diffusion under 0.075 um).
     - Neighbouring gates of both generators sit 0.475 um apart or more.
       The hadra_hypq_1 generator was redrawn, checked on near-equal
       neighbours, and the cell sized again.
     - The drc, abutment and routed checks of sign-off on the committed
       vectors.
     - in place
   * - I6
     - The loop's pin slews of the four-input cells lie under the
       Liberty's slew index
     - medium
     - The loop's minimum inverter drives the light pins of hadra_lingh_1
       and hadra_hypq_1 (about 1.4 fF) with 13 to 21 ns slews, and the tt
       Liberty's index starts at 20.8 ns, the fastest output slew of any
       cell at 1 fF. hadra::liberty::table_at refuses to extrapolate, so
       loop_runs-3.3 stopped with an error on these cells.
     - hadra::loop::liberty_offsets reports a group whose slew lies off the
       table as having no Liberty figure, and liberty_check fails it as it
       fails a group off by more than 5 %.
     - loop-6.9 to 6.11 in tests/loop.test. Since the Liberty's index was
       moved under the loop's pin slews (row T4),
       loop_runs-3.3.hadra_lingh_1 and loop_runs-3.3.hadra_hypq_1 pass.
     - in place

Repairs after the third review
------------------------------

A third review of the sizing loop and of the views as a user finds them
found the faults below. Each was mended at its cause, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - T1
     - The loop's area check changed to ``$area > 100 * $cap`` and its
       noise check to ``$margin < 0`` still passed every loop test.
     - The two checks are hadra::loop::area_reason and
       hadra::loop::noise_reason, which takes the lesser margin of tt and
       ss.
     - loop-2.4 to 2.10 in tests/loop.test: 12.518 against a 12.517 um2
       cap and the reverse, 0.099 V at tt beside 0.101 V at ss and the
       reverse, both corners under the floor in either order, and a
       missing margin.
   * - T2
     - The planted fault loop_finger_check_gone changed only a message,
       because every width inside a group's bounds also passes
       hadra::plan, so the vector was still refused before Magic ran.
     - The fault now takes the vector check out of the loop's evaluation,
       and the loop keeps both of its checks. The test that catches it
       puts stand-ins for Magic and ngspice on PATH and fails when either
       is called.
     - loop-3.11 (a 0.40 um finger) and loop-3.12 (a 1.60 um pfet in one
       finger), with loop-3.13 showing that a vector inside its bounds
       does reach the stand-in Magic. The fault's entry in
       signoff/hadra.toml expects loop-3.11 to fail.
   * - T3
     - The loop's leakage was held only to the Liberty's, which comes
       from the same bench lines and reducer.
     - tests/cases/loop/leak_op.sp takes the operating point of the
       committed hadra_xor2_1 with A at 0 and B at 1 from sources of its
       own, and the test multiplies its supply current by the supply by
       hand.
     - loop_runs-3.5 to 3.8 in tests/loop_runs.test. The deck, the loop
       and the tt Liberty agree within 0.01 %.
   * - T4
     - The tt Liberty's slew index started at 20.8 ns, while the loop's
       inverter drives the pins of hadra_lingh_1 and hadra_hypq_1 with
       13.2 to 20.8 ns, so none of their arc groups had a Liberty figure.
     - The characteriser measures the least pin slew that the loop's
       inverter gives every cell at each corner, and starts the index 2 %
       under it, rounded down. The tt index now starts at 12.9 ns and the
       ss index at 1150 ns. The sampler's timing is run with a driving
       cell and output loads (block/sampler.sdc).
     - char-5.7 to 5.11 in tests/char.test, loop_runs-3.9 (the
       characteriser's least pin slew of hadra_xor2_1 against the loop's),
       loop_runs-3.3 for each sized cell, and views-sta-timing,
       views-sta-routed and views-sta-bare in tests/views.test.
   * - T5
     - ``make resim`` held J alone, so a delay 10 % high with an energy
       9.1 % low passed.
     - resim holds J, the worst delay, the switching energy, the input
       inverters' energy and the leakage each within 2 %.
     - loop-8.1 to 8.12 in tests/loop.test, loop-8.7 being the review's
       case.
   * - T6
     - The log reader took J as written, and a case log held J = 286
       where its figures give 290.26.
     - read_log works J out from each feasible row's delay, energy and
       leakage and refuses a row more than 3e-5 off, three halves of the
       rounding bound of six significant digits. The case logs were
       mended.
     - loop-1.14 to 1.16 in tests/loop.test.
   * - T7
     - Three texts were stale: the refusals of hadra_lingh_1, the pending
       row on pfet_01v8_lvt, and the usage line of ``resim``.
     - runs/sizing/hadra_lingh_1.md names row 46's fold, the pending row
       names the four cells whose lvt patterns the screen refused, and
       the usage line gives --log and --sizes.
     - The texts themselves.
   * - T8
     - No pending row named the datasheets, which no cell has yet.
     - signoff/pending holds a plan:datasheet row for each drawn cell.
     - signoff/pending.
   * - T9
     - The README left out what a user of the cells needs: the views
       alone, the technology LEF, ``-gspecify``, an SDC with driving
       cells and loads, the SPEF of the routed block and the taps and
       rails.
     - The README's section "Using the cells" gives each, with the
       commands that were run from a clean clone.
     - views-verilog-specify, views-sta-timing, views-sta-bare,
       views-bare-port, views-rc-annotation and views-sta-routed in
       tests/views.test.

Found while drawing the valency-3 cells
---------------------------------------

Drawing hadra_r3_1 and hadra_rq3_1 showed the cases below, each met on
this machine by the check or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 26 26 14 8

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - V1
     - Operating points at -40 C fell back on a transient
     - high
     - The full-rail deck of hadra_r3_1 alone at sf and -40 C failed
       Newton, gmin and source stepping, and ngspice took its operating
       point from a transient that left R 0.17 V off its rail. The bench
       read that level as the cell's, so the loop refused its start.
     - char/options.spice gives Newton 10000 iterations at an operating
       point (about 4000 were needed), and hadra::spice::run fails any run
       in which ngspice started a transient operating point.
     - skew-3.7 in tests/skew.test (a stand-in ngspice that reports the
       transient operating point), and skew-4.2 to 4.4 on every cell.
     - in place
   * - V2
     - hadra_rq3_1's 256 input states do not fit the benches' decks
     - high
     - The characteriser and the sizing bench hold one instance a leakage
       state in the deck of their transients. ngspice read 64 instances of
       hadra_rq3_1 in 41 s and 128 in 174 s, and the first probe of the
       cell ran 14 minutes in 5 GB.
     - A cell of more than 16 input states takes its leakage from decks of
       16 instances each, apart from its transients, in the characteriser,
       the sizing bench and the kit bench. The supply bench runs its
       operating points 16 instances to a deck, and the full-rail bench
       gives such a cell one instance whose sources are altered before
       each operating point, in a deck of its own. One instance altered
       for the leakage too was tried first: Newton then started from the
       last state's solution, and at ss and -40 C it stopped within
       abstol with states at -1.1e-13 W.
     - char-19.1 and 19.2 in tests/char.test, kit-9.1 in tests/kit.test,
       supply-10.11 and 12.3 in tests/supply.test, skew-3.9 in
       tests/skew.test.
     - in place
   * - V3
     - The transfer curves of hadra_rq3_1's Q part do not converge at ss
     - high
     - With Newton's default of 100 iterations, two points of the DC sweep
       of the eight Q arcs at ss and -40 C fell back on a transient
       operating point, which the benches refuse (row V1). With 10000
       iterations the same sweep ran over 300 s. The sweep of each of the
       eight arcs alone converges with the default, so the failure comes
       from holding them in one circuit.
     - Each arc's transfer curve runs in a deck of its own: one Q arc took
       about 4 Newton iterations a point, 2 and 4 Q arcs in one deck 8 and
       40. The project's decks solve with KLU (row V5), with which the
       sixteen arcs in one deck also ran in 5 s.
     - supply-10.10 in tests/supply.test.
     - in place
   * - V4
     - A model warning split a printed level
     - high
     - ngspice's error stream was read into its output, and on the
       full-rail deck of hadra_rq3_1 at ff a BSIM4 parameter warning came
       between the halves of 4.999998e-01. The bench read 4.999998 V and
       reported R 4.5 V from its rail.
     - hadra::spice::run reads the error stream apart, checks both
       streams for errors, and returns the output alone.
     - skew-3.8 in tests/skew.test (a stand-in ngspice that writes a
       warning between the halves of a level).
     - in place
   * - V5
     - SPARSE 1.3 fails the operating points of large decks at ss
     - high
     - The tran operating point of the characteriser's 32 probe instances
       of hadra_rq3_1 at ss and -40 C failed Newton after 10000
       iterations, gmin and source stepping, where each instance alone
       converged in under 60 iterations. The conductances of off devices
       at -40 C lie near gmin (1e-18 S), and SPARSE's pivoting leaves
       errors on those nodes.
     - char/options.spice asks for KLU, with which the 32 instances
       converge in 48 iterations, and hadra::spice::run fails a run that
       ngspice solves with another solver. On a typical-corner sizing deck
       of hadra_rq3_1 the two solvers' delays and energies agree within
       2e-5. With KLU the full-rail deck of the five cells of 16 vectors
       or fewer together fell back on a transient at fs and 25 C, so the
       full-rail bench gives each cell a deck of its own; its worst levels
       at ff, sf and fs are those of the one deck under SPARSE.
     - skew-3.10 in tests/skew.test; skew-4.x on every cell; every
       bench's run.
     - partly in place: SPARSE failed one deck and KLU another, so each
       large deck stays a risk
   * - V6
     - Leakage at ss lies at the solver's tolerance
     - medium
     - At ss and -40 C a cell leaks about 5e-16 W a state, far under
       ngspice's abstol of 1e-12 A. With the default abstol and vntol,
       eight of sixteen states in one leakage deck of hadra_rq3_1 came out
       near -7e-14 W, and one state of hadra_lingh_1 leaks 12 % apart
       between the deck of its transients and a leakage deck at abstol
       1e-21 A and vntol 1e-12 V.
     - The leakage decks of a cell of more than 16 states run at abstol
       1e-21 A and vntol 1e-12 V, and a state below zero fails the
       characteriser. The cells of 16 states or fewer still take their
       leakage from the operating point of their transients' deck at the
       default tolerances.
     - char-19.2 in tests/char.test, a listed miss.
     - open

