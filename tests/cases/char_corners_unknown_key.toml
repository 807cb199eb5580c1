# two corners, the first with a key that no corner has
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25
supply = 0.5

[[corner]]
name = "ss"
process = "ss"
vdd = 0.5
temp = -40
