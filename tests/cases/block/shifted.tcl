# Sampler rails one grid step high

# Draw the flow's rails 5 nm above their heights, the least shift on the
# manufacturing grid.
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 0.005 -nets VGND -extend_to_boundary
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 2.725 -nets VPWR -extend_to_boundary
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 6.8
add_pdn_connect -grid core -layers {met1 met4}
pdngen
