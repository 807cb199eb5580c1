# Sign-off configuration whose options set no gmin
name = "hadra"

[spice]
options = "reltol=1e-4"
