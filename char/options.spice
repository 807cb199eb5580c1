* hadra simulator options
* Every deck of the project includes this file.
.option gmin=1e-18
.control
set num_threads=1
.endc
