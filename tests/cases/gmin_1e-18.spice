* Simulator options with gmin at 1e-18
.option gmin=1e-18
.control
set num_threads=1
.endc
