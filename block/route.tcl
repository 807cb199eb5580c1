# Sampler routing

source block/config.tcl
set start [clock seconds]
read_db $results/3_place.odb
set_thread_count [block_threads]

# Read the Liberty, so that global routing has its timing and does not warn
# GRT-0300 that it has none
read_liberty $liberty

# route
set_routing_layers -signal [join $routing_layers -]
global_route -verbose
detailed_route -output_drc $results/5_route_drc.rpt -verbose 1
check_antennas

# check masters and junctions
set block [ord::get_db_block]
dict for {master count} [hadra::block::masters $block $cells] {
    puts "block: $count $master"
}
dict for {master junctions} [hadra::block::junctions $block $cells] {
    puts "block: $master abuts [join $junctions {, }]"
}

# Write the final database and its DEF for the GDS merge
write_db $results/6_final.odb
write_def $results/6_final.def
step_done route $start
