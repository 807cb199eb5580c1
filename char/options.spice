* hadra simulator options
* Every deck of the project includes this file, and sign-off includes it
* through [spice] in signoff/hadra.toml, so gmin is set here alone.
.option gmin=1e-18

* Give Newton 1000 iterations at an operating point. With the default of
* 100, the full-rail deck of five cells at sf and -40 C fell through gmin
* and source stepping to a transient that left outputs 0.19 V off their
* rails, where 1000 iterations converge with every output within 0.3 mV.
.option itl1=1000
.control
set num_threads=1
.endc
