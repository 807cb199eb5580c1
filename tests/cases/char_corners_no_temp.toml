# two corners, the second without its temperature
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.5

[[spec]]
name = "xor2_1_noise"
min = 0.10
