# Sampler placement

source block/config.tcl
set start [clock seconds]
read_db $results/2_pdn.odb

# Keep fill room round every placed hadra cell
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match hadra_* [[$inst getMaster] getName]] && [$inst getPlacementStatus] ne "FIRM"} {
        set_placement_padding -instances [$inst getName] -left $padding -right $padding
    }
}

# place, legalise and fill
global_placement -density $place_density
detailed_placement
check_placement -verbose
filler_placement $fill_masters
check_placement -verbose

# Connect the fill cells' supply pins
global_connect

write_db $results/3_place.odb
step_done place $start
