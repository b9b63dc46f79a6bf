set results $::env(SEQUENCER_RESULTS)
set logs $::env(SEQUENCER_LOGS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# FINAL DATABASE
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set spef $results/6_final.spef
read_spef -corner slow $spef
read_spef -corner fast $spef

# CONSTRAINTS
# The loads that the SDC sets are timed only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(SEQUENCER_DIR)/constraint.sdc
read_spef -corner slow $spef
read_spef -corner fast $spef
if {![check_setup -verbose]} { error "check_setup found unclocked or unconstrained paths" }

# SLACK
proc worst_slack {delay corner} {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack] {
    if {[get_property $path endpoint_clock] eq ""} continue
    set slack [get_property $path slack]
    if {![string is double -strict $slack] || abs($slack) > 1e6} { error "slack $slack at $corner is not finite" }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { error "no clock-checked $delay path at $corner" }
  report_checks -path_delay $delay -scenes $corner -format full_clock -digits 3
  return $worst
}

set setup [worst_slack max slow]
set hold [worst_slack min fast]

# ROUTING
set block [ord::get_db_block]
set drc ""
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} { set drc [$category getMarkerCount] }
}
if {$drc eq ""} { error "the final database holds no DRC markers of the detailed router" }
set route_json [open $logs/5_2_route.json]
set metrics [read $route_json]
close $route_json
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> router_drc]} {
  error "5_2_route.json has no final DRC count"
}
if {$router_drc != $drc} { error "the router counted $router_drc DRC violations and the database holds $drc" }

set open 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr open }
}
set antenna [check_antennas]

# LAYOUT DRC
set report [open $::env(SEQUENCER_DRC)]
set database [read $report]
close $report
if {![regexp {<items>(.*)</items>\s*</report-database>} $database -> items]} {
  error "$::env(SEQUENCER_DRC) has no list of items"
}
set layout_drc [regexp -all {<item>} $items]
puts "router DRC $drc, open nets $open, antenna nets $antenna, layout DRC $layout_drc"

puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "violations = [expr {$drc + $open + $antenna + $layout_drc}]"
