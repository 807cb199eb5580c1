# Sampler rails cut at the straps

# Draw the rails at the right heights but let pdngen trim them at the
# outer met4 straps, so that they stop short of the core's sides.
source [file join [file dirname [info script]] .. .. .. block supplies.tcl]
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 0 -nets VGND
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 2.72 -nets VPWR
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 6.8
add_pdn_connect -grid core -layers {met1 met4}
pdngen
