# Global and detailed routing

read_db $::env(RESULTS_DIR)/2_place.odb

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
global_route -congestion_report_file $::env(RESULTS_DIR)/congestion.rpt
detailed_route -output_drc $::env(RESULTS_DIR)/route_drc.rpt -droute_end_iter 64

# Count violations and nets left without a wire
set block [ord::get_db_block]
set violations 0
foreach category [$block getMarkerCategories] {
  incr violations [$category getMarkerCount]
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    puts "block: net [$net getName] has no wire"
    incr unrouted
  }
}
puts "block: routed with $violations violations and $unrouted unrouted nets"
if {$violations > 0 || $unrouted > 0} {
  error "block: routing left $violations violations and $unrouted unrouted nets"
}

write_db $::env(RESULTS_DIR)/3_route.odb
