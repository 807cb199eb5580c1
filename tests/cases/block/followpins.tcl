# Sampler rails by followpins

# Draw the met1 rails as the sky130hd platform's grid does, with followpins,
# on the floorplan's hadra_dbl rows; the rail at 16.32 um lands on VPWR.
source [file join [file dirname [info script]] .. .. .. block supplies.tcl]
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
