* hadra simulator options
* Every deck of the project includes this file, and sign-off includes it
* through [spice] in signoff/hadra.toml, so gmin is set here alone.
.option gmin=1e-18
.control
set num_threads=1
.endc
