* Simulator options with a garbled gmin
.option gmin=1e-1x8
