# Sampler grid with a bad pdngen option

# Stop pdngen on an option it does not know, as a typo in a case would.
source [file join [file dirname [info script]] .. .. .. block supplies.tcl]
define_pdn_grid -name core -voltage_domains CORE -pins met4
pdngen -no_such_option
