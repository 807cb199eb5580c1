# Sign-off configuration with gmin at 1e-18
name = "hadra"

[library]
cells = ["hadra_xor2_1"]

[spice]
options = "gmin=1e-18"
