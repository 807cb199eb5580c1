* hadra simulator options
* Every deck of the project includes this file, and sign-off includes it
* through [spice] in signoff/hadra.toml, so gmin is set here alone.
.option gmin=1e-18

* Give Newton 10000 iterations at an operating point. The off currents at
* sf and -40 C are so small that Newton creeps: with the default of 100,
* and still with 2000, the full-rail deck of hadra_r3_1 fell through gmin
* and source stepping to a transient that left R 0.17 V off its rail,
* where 4000 iterations converge with every output on its rail.
.option itl1=10000

* Solve with KLU. With SPARSE 1.3 the operating point of the 32 probe
* instances of hadra_rq3_1 at ss and -40 C failed Newton after 10000
* iterations, gmin and source stepping, where each instance alone took
* under 60; with KLU the 32 together took 48. On a typical-corner sizing
* deck of that cell the two solvers' delays and energies agree within
* 2e-5.
.option klu
.control
set num_threads=1
.endc
