# two corners, the second under a table line that lacks a closing bracket
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[corner]
name = "ss"
process = "ss"
vdd = 0.5
temp = -40
