# Placed instances of the routed block

read_db $::env(FLOW_RESULTS)/6_final.odb

# write one line for each instance: name, master, master type and area in um2
set block [ord::get_db_block]
set file [open $::env(FLOW_INSTANCES) w]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  puts $file "[$inst getName] [$master getName] [$master getType] [format %.4f $area]"
}
close $file
puts "cells: [llength [$block getInsts]] instances written to $::env(FLOW_INSTANCES)"
