* Simulator options with gmin at 1e-15
.option gmin=1e-15
.control
set num_threads=1
.endc
