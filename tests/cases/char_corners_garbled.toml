# two corners, the second with a line that has no equals sign
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd 0.5
temp = -40
