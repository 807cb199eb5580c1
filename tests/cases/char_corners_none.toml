# a specification without corners
kind = "cells"
kit = "sky130"

[[spec]]
name = "xor2_1_noise"
min = 0.10
unit = "V"
