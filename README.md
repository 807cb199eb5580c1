# hadra

hadra is a library of double-height standard cells for SKY130 that run from a 0.5 V supply. The cells are specified at 0.50 V only, and no supply tolerance is checked. At fs and 100 C they hold full rail at 0.50 V with no margin. At 0.45 V in DC at that corner, hadra_xor2_1 and hadra_rq3_1 give a wrong output level and hadra_xor2_2 leaves its rail by more than 10 %. Under the kit's local mismatch models, hadra_xor2_1 and hadra_rq3_1 give a wrong level at that corner even at 0.50 V. The kit's sky130_fd_sc_hd cells use pfet_01v8_hvt pull-ups, which barely switch at 0.5 V and not at all at the slow corner. hadra cells use nfet_01v8_lvt and pfet_01v8 at L = 0.15 um instead.

A cell is 5.44 um high, which is two sky130_fd_sc_hd rows, and a whole number of hadra_dbl sites wide. The site is 0.46 x 5.44 um and is declared in lef/hadra_site.lef. VGND runs on the two outer met1 rails and VPWR on the middle one. The nfets sit in the outer halves next to VGND and the pfets in the inner halves next to VPWR, under one n-well. Because the rails are symmetric about the middle, a cell may be mirrored in x and in y.

Each cell is painted in Magic by the shared painter in layout/ from a width vector of named device groups, which the sizing loop chooses (see Sizing). A device group wider than one finger is folded into fingers, and no finger is narrower than 0.42 um, the smallest width that the kit's models cover. The transistor netlist of each cell is written in CDL apart from the layout, never generated from it, and is the reference for LVS.

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| hadra_xor2_1 | X = A ^ B | 5 | 12.51 |
| hadra_xor2_2 | X = A ^ B, twice the drive | 7 | 17.52 |
| hadra_lingh_1 | H = A2 & B2 \| A1 & B1 | 5 | 12.51 |
| hadra_hypq_1 | Q = (A2 \| B2) & (A1 \| B1) | 5 | 12.51 |
| hadra_r3_1 | R = RTOP \| RMID \| QFLEX & RBOT | 5 | 12.51 |
| hadra_rq3_1 | R = RTOP \| RMID \| QFLEX & RBOT, Q = QTOP & QMID & (RFLEX \| QBOT) | 10 | 25.02 |
| hadra_tap_1 | well tap | 1 | 2.50 |

hadra_xor2_1 is a NOR2 driving an AOI21. At equal device widths its energy-delay product is 40 % lower than that of a NAND2, OAI21 and output inverter at tt into 4 fF, and it leaves room in five sites for fingers of unequal width (runs/xor2_topology.md). hadra_xor2_2 is a NAND2 and an OAI21 followed by an output inverter of two fingers. Its delay rises with load at 0.22 to 0.27 times the rate of hadra_xor2_1 on both edges at both corners, which the sizing loop and sign-off hold under 0.5 through the drive bench (runs/drive_xor2.md).

hadra_lingh_1 and hadra_hypq_1 are the cells of the adder's initial stage. hadra_lingh_1 is an AOI22 and hadra_hypq_1 an OAI22, each followed by an output inverter. At equal total width a two-level NAND2 (NOR2) form has a 17 % (20 %) lower energy-delay product into 4 fF at tt, but a 7 % (6 %) higher one into 8 fF, and its twelve devices do not fit five sites (runs/initial_stage_topology.md). At tt into 4 fF each is about 12 times as fast as the kit's a22o_1 or o22a_1 at 1.43 times its area (runs/kit_initial_stage.md).

hadra_r3_1 is the valency-3 gray cell of the adder's second and third stages (Jackson Adders, slide 19, Jackson Recursions), an AOI211 followed by an output inverter. At equal total width a two-level NAND2 of NOR2 and NAND2 has a 13 % lower energy-delay product into 8 fF at tt, but its twelve devices do not fit five sites (runs/valency3_topology.md). Its logical effort, 1.91 to 2.33 by input, is in runs/effort_valency3.md.

hadra_rq3_1 is the black cell of the same stages, with two outputs. Its left five sites hold the same AOI211 and output inverter as hadra_r3_1, and its right five an OAI211 and output inverter for Q. RFLEX is a pin of its own, and a block that needs RFLEX = RTOP ties the two pins together. Its logical effort is 1.35 to 1.64 to R and 1.20 to 1.46 to Q (runs/effort_valency3.md). At tt into 4 fF it is 12.6 times as fast as the kit's a211o_1 and o211a_1 together at 1.33 times their area (runs/kit_valency3.md).

hadra_tap_1 is a well tap on the hadra_dbl site. It ties the substrate to VGND under both outer rails and the n-well to VPWR under the middle rail. Sign-off places each tapless cell between taps of its own height, and a block may use the tap in the same way.

Every logic cell has the following ports.

| port | direction | layer | use |
|---|---|---|---|
| A, B | input | li1 | data inputs of the XOR2 cells |
| A1, A2, B1, B2 | input | li1 | data inputs of hadra_lingh_1 and hadra_hypq_1 |
| RTOP, RMID, RBOT, QFLEX | input | li1 | data inputs of hadra_r3_1 and hadra_rq3_1 |
| QTOP, QMID, QBOT, RFLEX | input | li1 | data inputs of hadra_rq3_1 |
| X, H, Q, R | output | li1 | data output |
| VPWR | supply | met1 | middle rail, centred on y = 2.72 um |
| VGND | ground | met1 | both outer rails, centred on y = 0 and y = 5.44 um, joined by the level above |
| VPB | bias | nwell | body of the pfets |
| VNB | bias | pwell | body of the nfets |

hadra_tap_1 has only VPWR and VGND. Signal pins lie on li1 at crossings of the li1 routing tracks (x = 0.23 + 0.46 k um, y = 0.17 + 0.34 k um). A cell must be placed on a row pair whose lower row has VGND at its bottom edge.

Every cell LEF gives its supply rails SHAPE ABUTMENT, as the kit's LEF does. Magic 8.3 writes NOWIREEXTENSIONATPIN into every LEF, a statement that LEF 5.6 made obsolete, so the painter takes that line out after `lef write`. Each cell of the Liberty carries a cell_footprint, the cell's name without its drive suffix (hadra_xor2 for hadra_xor2_1 and hadra_xor2_2), so that a resizer may swap cells of one function. A cell's name must therefore end in _N.

Each cell's sources are in cells/NAME/: the CDL (NAME.cdl), the layout generator (NAME.tcl), the width vector (sizes.tcl, written by the sizing loop) and the Verilog model (NAME.v). The Verilog model is the one place where a cell's pins and logic function are written. The benches read their arcs from it through char/function.tcl. The build and the tests take the list of cells from the folders under cells/, and sign-off compares every LEF that the build writes with its committed copy, so a new cell needs its folder, its name in signoff/hadra.toml and its row here.

## Using the cells

You need only the committed views in the table below, and no build.

| view | file |
|---|---|
| site | lef/hadra_site.lef |
| cell LEF | lef/NAME.lef |
| Liberty at tt, 25 C, 0.50 V | lib/hadra__tt_025C_0v50.lib |
| Liberty at ss, -40 C, 0.50 V | lib/hadra__ss_n40C_0v50.lib |
| Verilog model | cells/NAME/NAME.v |

Read the LEF in this order: the technology LEF, $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef, then lef/hadra_site.lef, which declares the hadra_dbl site, then lef/NAME.lef of each cell. If the block holds the kit's taps, fill or conb_1, read the kit's cell LEF after the technology LEF. OpenROAD reads these files with no warning, and OpenSTA links rtl/sampler.v with both Liberty files with no warning (tests/views.test).

Write the netlist of hadra cells by hand, as rtl/sampler.v does, since Yosys cannot map onto the library yet (see the end of this section).

### Simulation

The Verilog models carry the delays of the tt Liberty only, a rise and a fall delay for each path at the Liberty's middle slew and load. Icarus applies them only under `-gspecify`. Without it every output switches in the same instant as its input (views-verilog-specify in tests/views.test). The sampler's testbench runs with the delays and no warning as follows, and prints `sampler_tb: 65536 vectors, 0 wrong`.

    iverilog -Wall -gspecify -o sampler.vvp tests/cases/block/sampler_tb.v rtl/sampler.v cells/*/*.v
    vvp -n sampler.vvp

### Timing

block/sampler.sdc constrains the sampler and is the example for a block of your own. Its key lines are these.

    create_clock -name virtual_clock -period 300000
    set_input_delay 0 -clock virtual_clock [all_inputs]
    set_output_delay 0 -clock virtual_clock [all_outputs]
    set_driving_cell -lib_cell hadra_xor2_1 -pin X [all_inputs]
    set_load 0.004 [all_outputs]

Give every input a driving cell and every output a load. Loads are in pF, the Liberty's unit, so 0.004 is 4 fF. hadra_xor2_1 is the weaker XOR2 and drives the sampler's first level, and the slew it gives each input lies inside the index of both Liberty files. The virtual clock times the paths from the inputs to the outputs, and its period of 300 us holds the routed sampler at ss.

OpenSTA reads an input with neither a driving cell nor an input transition at 0 ns, and an output with no load at 0 pF. Both lie under the first entry of each Liberty's index, and OpenSTA extrapolates the tables without a warning. At tt this puts the delay of each arc of hadra_xor2_2 5.9 to 11.6 % under the table's first entry (`tclsh benches/bare_port.tcl`). OpenSTA also takes the driving cell's own input at 0 ns, but that moves the slew the driving cell gives by under 0.01 % (the same script).

Time both corners in one OpenSTA run as follows.

    define_corners tt ss
    read_liberty -corner tt lib/hadra__tt_025C_0v50.lib
    read_liberty -corner ss lib/hadra__ss_n40C_0v50.lib
    read_verilog rtl/sampler.v
    link_design sampler
    read_sdc block/sampler.sdc
    report_checks -corner tt
    report_checks -corner ss

| corner | worst arrival, netlist alone (ns) | worst arrival, routed with its SPEF (ns) |
|---|---|---|
| tt | 1019 | 2275 |
| ss | 109519 | 258538 |

OpenSTA adds only the load-dependent part of the driving cell's delay, its delay at the input's load less its delay at no load, so an arrival leaves out the driving cell's own delay at no load. Put that part into set_input_delay where it matters. The table's figures come from views-sta-timing and views-sta-routed in tests/views.test, and each test fails on a warning, on a missing report, and on a cell input whose slew or a cell output whose load lies outside the index of its corner's Liberty. The same run without the SDC puts 53 pins at each corner under the index (views-sta-bare).

### Parasitics

The routed sampler's parasitics reach OpenSTA only through a SPEF. After `extract_parasitics` in OpenROAD, `report_parasitic_annotation` finds all 42 drivers without parasitics, and still after `write_spef`. They have their parasitics only once the SPEF is read (views-rc-annotation). After `make block`, write the SPEF in OpenROAD

    read_db build/block/6_final.odb
    read_liberty lib/hadra__tt_025C_0v50.lib
    extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
    write_spef sampler.spef

and add `read_spef sampler.spef` after `read_sdc` in the OpenSTA run. `report_parasitic_annotation` then finds no driver without parasitics. The extraction gives one set of parasitics, which both corners read. .gitignore keeps SPEF files out of the repository.

### Floorplan, taps and rails

The floorplan needs `initialize_floorplan -additional_sites hadra_dbl`. Draw the met1 rails at fixed heights, as block/pdn.tcl does, with VGND at the core bottom plus 5.44 k um and VPWR at the core bottom plus 2.72 + 5.44 k um, each 0.48 um wide. The platform's followpins cannot be used, because they put VPWR on every second VGND rail (see Sampler block).

The sampler's wells are tapped by the kit's sky130_fd_sc_hd__tapvpwrvgnd_1, which `tapcell -distance 14` in block/floorplan.tcl sets in the unithd rows, and by four hadra_tap_1 at fixed places (block/config.tcl). In build/block/6_final.def the kit's taps sit 27.6 um apart in each inner unithd row, shifted by 13.8 um from one row to the next, and 13.8 um apart in the first and last rows. No script places hadra_tap_1 at a spacing, so a block of hadra rows alone has no tap spacing that the project has checked.

hadra_tap_1 has no Liberty cell, because it has no logic, as the kit's own taps have none. Leave it out of the netlist and add it in the floorplan, as block/floorplan.tcl does for the sampler. OpenSTA makes a black box of a tap that a netlist names, with warning 198, and Yosys stops on it when it reads the Liberty alone. OpenROAD times a placed database that holds taps with no warning, since the LEF gives their master.

Yosys cannot map a design onto the library yet. The library holds the XOR2, AND-OR and OR-AND functions of the adder's first stages but no inverter, buffer or NAND2, which abc needs, and `abc -liberty lib/hadra__tt_025C_0v50.lib` on an AND-OR function ends with "ABC failed with status B" in the Yosys on this machine.

The sampler's flow in block/ reads the committed typical Liberty only so that the netlist links with a cell for every master. It places and routes by the LEF and runs no timing.

## Setting up

You need the following tools on PATH.

| tool | used for |
|---|---|
| Magic, Netgen and KLayout | painting, extraction and the view tests |
| ngspice 45 | every bench and the characteriser |
| OpenROAD, OpenSTA, Yosys and Icarus Verilog | the sampler block and the view tests |
| tclsh with tcllib | the build scripts, the characteriser and the tests |
| `signoff` | sign-off, which the project needs and does not contain |

Set the following variables before you build.

| variable | value |
|---|---|
| PDK_ROOT | the folder that holds the kit, sky130A |
| PDK | sky130A, the default when it is unset |
| FLOW_HOME | an OpenROAD-flow-scripts tree, whose sky130hd platform files the block uses |
| PYTHON_EXE | a Python with the klayout module, which the view tests and the block's GDS merge run |

.ci/run installs tclsh, tcllib, make and git from Debian where they are missing, and stops if any other tool, the kit or a variable is absent.

`signoff run signoff/hadra.toml` judges what the build made. Its last line is its verdict, and only SIGNOFF PASS is signed off.

| verdict | meaning |
|---|---|
| SIGNOFF PASS | every check passed or had nothing to judge. Only this is signed off. |
| SIGNOFF OPEN | everything that failed is listed in signoff/pending |
| SIGNOFF PARTIAL | a run with `--only` left checks out |
| SIGNOFF FAIL | a check failed that is not listed as pending |
| SIGNOFF ERROR | the configuration could not be read |

Two commands cover the normal work. `make` builds the library: it paints, extracts and characterises every cell into build/. `make check` builds the library and the sampler block, runs the test suite, measures each sized cell again (`make resim`) and then runs `signoff run`. Today `make check` ends with SIGNOFF OPEN and exits 0, because signoff/pending still holds rows for the cells, benches and faults that are not built yet (see Open items). The test suite passes with the listed misses of tests/misses.txt, which it prints.

## Liberty

The library is characterised at two corners, both at 0.5 V, by the project's own characteriser, char/characterise.tcl. It simulates the netlist that `signoff extract` writes, which is the netlist that sign-off simulates again, with the kit's combined models and gmin = 1e-18 S from char/options.spice. The same file gives Newton 10000 iterations at an operating point (itl1), because the off currents at sf and -40 C are so small that it converges slowly, and every bench refuses a run in which ngspice took an operating point from a transient.

| corner | process | temperature | file |
|---|---|---|---|
| typical | tt | 25 C | lib/hadra__tt_025C_0v50.lib |
| slow | ss | -40 C | lib/hadra__ss_n40C_0v50.lib |

Units are 1 ns, 1 pF, 1 V and 1 pW, because leakage at 0.5 V is far below the kit's 1 nW unit. Delays are taken at 50 % of the swing and slews from 20 % to 80 %, with a straight input ramp. Each table is 5 input slews by 5 loads. The loads run from 1 fF to a fanout of eight of the largest input capacitance with 1 fF of wire for each fanout, and the slews to the slowest output slew at the largest load, so the slow corner's slews reach tens of microseconds. The slews start at the fastest output slew that a cell gives at 1 fF, or 2 % under the least slew that the sizing loop's minimum inverter gives any cell's pin where that is faster, rounded down, so that every pin slew of the loop's bench has a Liberty figure. In `make lib` on the commit that added this sentence, the tt index starts at 12.9 ns, under the 13.2 ns that the inverter gives B1 of hadra_lingh_1, and the ss index at 1150 ns.

Each input, output and sense has its own timing group. An XOR2 therefore has a positive and a negative arc from each input, each measured in the one side state that gives it. Where several side states give the same arc, the slowest at the middle grid point is measured. Internal energy is given for each input and sense, with the side state as its `when`. The load's C V2 is taken off every output that rises, because VPWR charges those loads, and off no falling output. An input edge can move several outputs, and a tool adds the entries of every output that switches, so the energy of each edge is attributed once. An output that the edge moves alone in its own measurement keeps that energy. An output measured together with such an output keeps what is left, shared equally with any other output that is never measured switching alone. The entries of the switching outputs therefore add up to the measured energy in every side state that was measured, and an entry may come out negative, which Liberty allows. Each transient is stepped at a two-thousandth of its window, which brings a rise energy of 45 aJ on a stand-in cell within 2 % of a check deck (char-15.1 in tests/char.test). Leakage is given for every input state with its `when`, and the cell's figure is their mean. Pin capacitance is the charge drawn through the input source over the swing, at the least slew and load.

The specify delays of each Verilog model are written by char/specify.tcl from the typical Liberty at the middle slew and load, the longest where two arcs share a path.

For each cell and corner the characteriser first probes the cell. It runs one ngspice process for each window it tries until the slowest edge fits, the first of which also measures the leakage of every input state, and then one process that measures input capacitance and output slews at two loads. One more process measures every table, stepping through the transients inside it, and a scan of the side states adds one where an arc has several. It prints its processes, transients and time for each cell and corner; the four logic cells at both corners take 10.6 minutes of one core (runs/ci_times.md).

## Benches

| bench | what it gives | where it gates |
|---|---|---|
| benches/drive.tcl | delay against load of each output edge, worst arc (runs/drive_xor2.md), for a cell that comes in two drives; hadra_lingh_1 and hadra_hypq_1 have one drive and no drive bench | sign-off goals: the slope of hadra_xor2_2 at most half that of hadra_xor2_1 |
| benches/supply.tcl | vmin_v, the lowest supply of a Gray-code walk held 100 times the slowest Liberty delay per step, and nm_v, the least noise margin at the unity-gain points (runs/supply_xor2.md). vmin_v is the figure at ss and -40 C alone, not the library's lowest supply at other corners. | sign-off spec rows: vmin_v at most 0.40 V at ss, nm_v at least 0.10 V |
| benches/skew.tcl | full rail in DC for every input vector at ff, sf and fs, -40 C, 25 C and 100 C | tests/skew.test in `make check` |
| benches/kit.tcl | each cell beside the kit's nearest cell at 0.5 V, with both areas (runs/kit_xor2.md, runs/kit_initial_stage.md, runs/kit_valency3.md) | printed, not gated |
| benches/effort.tcl | logical effort g and parasitic delay p of each pin of hadra_r3_1 and hadra_rq3_1 against a reference inverter, beside slide 21 of Jackson Adders (runs/effort_valency3.md); a hand comparison is in runs/effort_valency3_hand.md | printed, not gated |
| benches/bare_port.tcl | how far under a Liberty table's first entry OpenSTA reads a port with no driving cell or load | printed, not gated |

The vmin of hadra_xor2_1 at ss is compared with a second simulation that does not use the bench. tests/cases/supply_check_walk.sp walks A and B through 00, 01, 11 and 10 with the bench's step and load from the ss Liberty, and it must fail 10 mV under vmin_v and pass at every 10 mV from vmin_v to 0.50 V (tests/supply.test, supply-13.x).

## Sizing

The widths of every logic cell come from the sizing loop, sizing/loop.tcl, which paints, extracts and simulates each candidate width vector and keeps the feasible one with the least J = E D. D is the worst delay over every arc and output edge, and E = E_switch + P_leak x 20 D, the mean supply energy of an output transition and the leakage of a cycle twenty delays long. Each cell has a settings file, sizing/NAME.tcl, with its start vector, its pull-up flavour patterns, its evaluation count and seed, and, for a stronger drive, the weaker cell whose load slopes bound it. The device groups and their finger counts come from the cell's generator (`cell_groups` in cells/NAME/NAME.tcl), the area cap from the specification's area goal and the noise floor from its noise row.

Each candidate runs in a folder of its own under build/sizing/NAME/.

| step | what is run | infeasible when |
|---|---|---|
| check | every group folds into the generator's finger count, each finger from 0.42 um to the painter's limit, within its bounds | refused, before anything is painted |
| paint | layout/paint.sh, and the area from the LEF | over the area cap |
| extract | sizing/apply.tcl writes the candidate's CDL into the folder, and `signoff extract signoff/hadra.toml NAME -D layout_dir=FOLDER/gds -D cdl_dir=FOLDER` extracts and matches the layout against it | the tool fails |
| tt | one ngspice process: every arc and edge with each input driven through a minimum inverter (nfet_01v8_lvt 0.42 um, pfet_01v8 0.84 um) from a 50 ns ramp (20 % to 80 %) into 4 fF and the leakage of every input state (for a cell of more than 16 states, decks of 16 states of their own); then the transfer curves of benches/supply.tcl, one deck an arc | a noise margin under 0.10 V |
| ss | the noise margins of benches/supply.tcl | a noise margin under 0.10 V |
| full rail | benches/skew.tcl at ff, sf and fs, at -40 C, 25 C and 100 C | an output more than 10 % from its rail |
| drive | benches/drive.tcl at tt and ss, for a cell with a weaker cell named | a load slope over half the weaker cell's, on either edge at either corner |

Delay is taken from the inverter's input, and the inverters' supply energy counts in E, so that a wider input is not free. The same transient gives the delay and slew at the cell's own pin. A candidate whose tool fails is logged infeasible with the tool's message, and the search goes on.

The search is tcllib's Nelder-Mead on the widths snapped to 0.01 um, one run for each flavour pattern, from the start vector with a step of a quarter of each group's range signed toward its wider side, until the pattern's count of evaluations is spent. The optimiser sees 1e30 for an infeasible candidate and the log keeps inf. A point already in the log is not measured again, and if the descent stops early it starts again from the pattern's best point with steps signed from the seed. A pattern with pfet_01v8_lvt pull-ups is first screened by a full-rail run of its CDL on the widest nfets and the narrowest lvt pull-ups, and is logged and left out when it fails. Every row of runs/sizing/NAME.csv is one candidate: index, pattern, width vector, flavours, area, delay, pin delay, energy, the inverters' part of it, leakage, the noise margins at tt and ss, full rail, drive ratio, J, feasibility and the reason. The loop writes the best row's vector to cells/NAME/sizes.tcl with the row's index, and sizing/apply.tcl rewrites the widths of the CDL from it.

| cell | patterns searched | patterns refused by the screen | candidates | best J (fJ ns) | run |
|---|---|---|---|---|---|
| hadra_xor2_1 | all pfet_01v8 | lvt in the NOR2 stack, lvt in the AOI21 stack | 60 and 2 screens | 304.1 | runs/sizing/hadra_xor2_1.md |
| hadra_xor2_2 | all pfet_01v8 | lvt in the OAI21 stack | 60 and 1 screen | 591.3 | runs/sizing/hadra_xor2_2.md |
| hadra_lingh_1 | all pfet_01v8 | lvt in the whole AOI22 pull-up, lvt in its A2 and B2 pull-ups | 60 (49 measured) and 2 screens | 432.5 | runs/sizing/hadra_lingh_1.md |
| hadra_hypq_1 | all pfet_01v8 | lvt in both OAI22 stacks, lvt in the A2-B2 stack | 60 (49 measured) and 2 screens | 436.8 | runs/sizing/hadra_hypq_1.md |
| hadra_r3_1 | all pfet_01v8 | lvt in the whole AOI211 pull-up, lvt in its RTOP and RMID pull-ups | 60 (47 measured) and 2 screens | 585.6 | runs/sizing/hadra_r3_1.md |
| hadra_rq3_1 | all pfet_01v8 | lvt in the whole AOI211 pull-up, lvt in the OAI211's RFLEX and QBOT pull-ups | 40 (33 measured) and 2 screens | 633.9 | runs/sizing/hadra_rq3_1.md |

| command | what it does |
|---|---|
| `make size CELL=NAME` | runs the loop on one cell, appends to its log, and writes its sizes.tcl and CDL widths. Run `make views` after it. |
| `make resim` | repaints, extracts and measures each sized cell's committed vector in build/resim/ and fails unless J, the worst delay, the switching energy, the input inverters' energy and the leakage each lie within 2 % of its logged row. `make resim CELL=NAME` runs one cell. |
| `tclsh sizing/loop.tcl size NAME --count N --out FOLDER` | a trial run that writes its log and vector into FOLDER and leaves the cell alone |

The loop prints its patterns, count and expected core-hours before it starts, and its rows, ngspice decks and time at the end. A candidate costs about 10 s of one core for hadra_xor2_1, 30 s for hadra_xor2_2, which also runs the drive bench twice, about 40 s for hadra_lingh_1 and hadra_hypq_1 (42 and 38 s), whose four inputs give twelve arcs and sixteen input states, and about 100 s for hadra_rq3_1, whose eight inputs give 256 input states.

## Sampler block

The sampler block shows the cells placed and routed with the kit's taps and fill. rtl/sampler.v gives the parity of sixteen inputs through ten hadra_xor2_1 and five hadra_xor2_2, and the Ling pseudogenerate and hyperpropagate of each group of four inputs through four hadra_lingh_1 and four hadra_hypq_1. Three hadra_r3_1 combine these over three groups as the Jackson recursion does, and three hadra_rq3_1 take the first and second levels of the parity tree. The floorplan adds four hadra_tap_1. `make block` runs it through OpenROAD on the sky130hd platform files under FLOW_HOME, and the routed check of `signoff run` passes DRC (KLayout and Magic) and LVS on its GDS. It stays the routed block until the adder exists.

| port | direction | use |
|---|---|---|
| a[15:0] | input | data inputs |
| p | output | parity of a |
| h[3:0] | output | h[i] = a[4i+1] & a[4i] \| a[4i+3] & a[4i+2] |
| q[3:0] | output | q[i] = (a[4i+1] \| a[4i]) & (a[4i+3] \| a[4i+2]) |
| r[2:0] | output | R of hadra_r3_1: r[0] = h[3] \| h[2] \| q[2] & h[1], r[1] = h[2] \| h[1] \| q[1] & h[0], r[2] = h[3] \| h[2] \| q[2] & r[1] |
| rq_r[2:0], rq_q[2:0] | output | R and Q of hadra_rq3_1 on f[i] = a[2i] ^ a[2i+1] and s[i] = f[2i] ^ f[2i+1]: rq_r[0] = f[0] \| f[1] \| f[2] & f[3], rq_q[0] = f[4] & f[5] & (f[6] \| f[7]), rq_r[1] = s[0] \| s[1] \| s[2] & s[3], rq_q[1] = f[0] & f[2] & (f[4] \| f[6]), rq_r[2] = rq_r[0] \| rq_q[0] \| f[1] & f[3], rq_q[2] = f[5] & f[7] & (s[0] \| s[1]) |
| VPWR, VGND | supply | met4 straps |

| step | script | what it does |
|---|---|---|
| floorplan | block/floorplan.tcl | unithd rows with a hadra_dbl row over every pair of them (`initialize_floorplan -additional_sites hadra_dbl`), pins on met2 and met3, the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 at its 14 um distance, four hadra_tap_1, ten fixed pairs of hadra cells, and three hadra_r3_1 and three hadra_rq3_1 at two more columns |
| pdn | block/pdn.tcl | met1 rails at fixed heights, met4 straps, and the rail check |
| place | block/place.tcl | global and detailed placement of the other hadra cells, then the kit's fill cells in every gap |
| route | block/route.tcl | global and detailed routing, and the master and junction checks |
| gds | block/gds.py | the DEF merged with the kit's and the cells' GDS into build/block/6_final.gds |

The rails are drawn by the block's own grid: VGND at the core bottom plus 5.44 k um and VPWR at the core bottom plus 2.72 + 5.44 k um. The platform's followpins cannot be used, because they read each hadra_dbl row as VGND below and VPWR above and so put VPWR on every second VGND rail. No resizer step runs, since with the kit's logic cells excluded it stops with RSZ-0022, and with them allowed it puts 1.8 V buffers into a 0.5 V block.

Only the kit's tap, fill and conb_1 cells may sit in the block, because every other kit cell holds hvt FETs that break lvtn.9 beside a hadra cell. The floorplan finds the columns where kit taps sit in both halves of a double row and sets fixed hadra cells on each side of six of them (block/config.tcl). The kit's taps line up in both halves only in the first and last double rows of the core, where tapcell adds the taps of the boundary rows, so the count of such columns grows with the core's width and not with its height. Each 13.8 um of width adds a column, so the core is 104.88 um wide and four double rows high, which gives seven columns, in a die of 115.92 x 43.52 um. The cell next to a column abuts taps in both halves, and the outer cell of a pair abuts fill in both halves, so each cell of the library meets another hadra cell and meets taps and fill on its left and on its right edge. Five columns hold a pair on each side. Two instances of a cell have only four edges, too few for taps and fill on both sides and another hadra cell, so hadra_r3_1 and hadra_rq3_1 have three each, two before their column and one after it. The hadra_rq3_1 column sits next to the first columns of the parity tree, whose nets it takes, because with its inputs on h and q the routed nets of hadra_lingh_1 and hadra_hypq_1 carried 28 to 32 fF, over the Liberty's last load entry. The other hadra cells are placed by the placer with one free site on each side, which the fill takes.

The flow stops when one of its own checks (block/checks.tcl) fails.

| check | database | fails when |
|---|---|---|
| rails | build/block/2_pdn.odb | a met1 rail at the core bottom plus 2.72 k um is missing, is not VGND for even k and VPWR for odd k, is not 0.48 um wide or does not span the core, or a met1 power wire lies off these heights |
| masters | build/block/6_final.odb | an instance is neither a hadra cell nor the kit's tapvpwrvgnd_1, fill or conb_1 |
| junctions | build/block/6_final.odb | a hadra cell of the library does not abut another hadra cell, or does not abut the kit's tap and fill on both edges in both halves of its row |

tests/block.test runs each check on the built databases and on cases that must fail, among them the platform's followpins grid (tests/cases/block/followpins.tcl) and a kit decap or buffer added to the final database. It also simulates the sampler's netlist over all 65,536 input vectors against the parity of a and a model of the other outputs. A copy with two pins of a hadra_hypq_1, a hadra_r3_1 or a hadra_rq3_1 swapped must fail it.

## Building and checking

To build every cell, run `make` from the repository root. It paints each cell in Magic through layout/paint.sh, writes its GDS, .mag and LEF into build/, runs `signoff extract signoff/hadra.toml` on every cell, and characterises every logic cell at both corners into build/lib/.

To check the library, run `make check`. It builds, extracts and characterises every cell, places and routes the sampler block, runs the tcltest suite (`tclsh tests/all.tcl`), which simulates the extracted cells, runs a short sizing loop on hadra_xor2_1 and ends with a line of the form `N passed, N failed`, then `make resim`, and then `signoff run signoff/hadra.toml`. A test listed in tests/misses.txt may fail without failing the suite, but only by a wrong result that matches the pattern recorded for it. Each miss is a block of three lines: `test:` with the test's name, `match:` with a Tcl `string match` pattern for the result that tcltest prints under "---- Result was:", and `reason:` with why it fails today. A listed test that raises an error, fails its setup or cleanup, or fails with any other result fails the suite, and so does a listed test that no longer runs or now passes. A skipped test fails the suite too, because nothing may be skipped. To run some files of a folder, give their names after the folder (`tclsh tests/all.tcl tests skew.test`); a listed miss that none of those files runs is named, and fails only a run of the whole folder. Each stage prints its wall time, and the whole of .ci/run takes about 40 minutes on 6 cores and 52 on 2 (runs/ci_times.md).

The suite includes the full-rail test, tests/skew.test. It holds the output of every logic cell within 10 % of the supply of its rail in DC for every input vector at the nominal 0.50 V without mismatch, at ff, sf and fs and at -40 C, 25 C and 100 C, with one ngspice process for each process corner. Each logic cell has its own test at each corner (skew-4.2.CELL at ff, skew-4.3.CELL at sf and skew-4.4.CELL at fs), and if a corner cannot be measured, every cell test of that corner fails. The first hadra_xor2_1 failed skew-4.4 at fs and 100 C, where X sat at 0.089 V with A and B high. The sizing loop holds every candidate to full rail, and the sized cell passes.

| target | what it does |
|---|---|
| `make cells` | paints every cell and writes its GDS, .mag and LEF |
| `make extract` | `make cells`, then extracts and matches every cell with `signoff extract` |
| `make lib` | `make extract`, then characterises every logic cell at every corner and writes build/lib/*.lib |
| `make block` | `make cells`, then places and routes the sampler block into build/block/ |
| `make test` | `make lib` and `make block`, then the tcltest suite |
| `make signoff` | `make lib` and `make block`, then `signoff run signoff/hadra.toml` |
| `make kit` | `make extract`, then each hadra cell beside the kit's nearest cell at 0.5 V at tt and ss, printed and not gated (runs/kit_xor2.md, runs/kit_initial_stage.md) |
| `make views` | `make lib`, then copies build/lef/*.lef and build/lib/*.lib over the committed LEF and Liberty, and writes the specify delays of each Verilog model from lib/hadra__tt_025C_0v50.lib |
| `make size CELL=NAME` | the sizing loop on one cell (see Sizing) |
| `make resim` | each sized cell's committed vector measured again, within 2 % of its logged J |
| `make clean` | removes build/ |

While you work on one check, `signoff run signoff/hadra.toml --only lvs` runs that check alone and ends with SIGNOFF PARTIAL. Each run writes its report and tool logs to build/signoff/hadra/.

## Where things land

| path | holds | committed |
|---|---|---|
| build/gds/, build/mag/ | layout of each cell | never |
| build/lef/ | LEF written by Magic `lef write` | never |
| build/extracted/ | extracted netlists from `signoff extract` | never |
| build/char/ | characterisation decks, logs and results | never |
| build/lib/ | Liberty written by char/characterise.tcl | never |
| build/log/ | paint logs | never |
| build/block/ | the sampler's databases, DEF, GDS and step logs | never |
| build/signoff/ | sign-off reports and tool logs | never |
| build/sizing/, build/resim/ | the loop's candidate folders and the re-simulations | never |
| runs/sizing/ | the loop's log of each sized cell (NAME.csv) and its summary (NAME.md) | yes |
| lef/ | hadra_site.lef and the LEF of each cell | yes |
| lib/ | Liberty of each corner | yes |

The LEF in lef/ and the Liberty in lib/ are rebuilt by every build and compared with the committed copies by sign-off, the Liberty figures within 1 %. After a deliberate change to a cell, run `make views` and commit the new LEF, Liberty and Verilog models with the change.

## Open items

signoff/pending lists every item that is not met yet, one row each with its reason (for example `hadra:spec:lingh_1_vmin`). The kit bench's column from the kit cells' extracted layout, the painting of pfet_01v8_lvt gates at L = 0.35 um for a pull-up pattern that passes the loop's screen, the datasheets, the other four cells and the 18-bit adder are not built yet, and the characterisation of the library takes 45.9 core-minutes against the plan's 20 (plan:char:budget). doc/design_review.rst shows how each finding of the design review is handled.
