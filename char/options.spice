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
.control
set num_threads=1
.endc
