# Sampler power grid

source block/config.tcl
set start [clock seconds]
read_db $results/1_floorplan.odb

source block/supplies.tcl

# Draw each met1 rail at a fixed height, VGND every 5.44 um from the core
# bottom and VPWR halfway between. Followpins would read each hadra_dbl row
# as VGND below and VPWR above, and so put VPWR on every second VGND rail.
# The rails run to the die's sides, since pdngen otherwise cuts them at the
# outermost met4 straps, short of the core's sides.
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -pitch [expr {2 * $row_height}] \
    -offset 0 -nets VGND -extend_to_boundary
add_pdn_stripe -grid core -layer met1 -width $rail_width -pitch [expr {2 * $row_height}] \
    -offset $row_height -nets VPWR -extend_to_boundary

# join rails by met4 straps
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# check every rail's net
puts "block: [hadra::block::rails [ord::get_db_block]] met1 rails, VGND and VPWR in turn"

write_db $results/2_pdn.odb
step_done pdn $start
