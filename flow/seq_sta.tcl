set results $::env(SEQ_RESULTS)
set corner  $::env(SEQ_CORNER)

# DESIGN
foreach lib $::env(SEQ_LIB) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

# LAYOUT COUNTS
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} { incr cells }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set figures [dict create \
  antenna_violations [check_antennas] \
  unrouted_nets      $unrouted \
  cell_count         $cells \
  core_area_um2      [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

# CONSTRAINTS
set sta_recovery_removal_checks_enabled 1

# Derates first, because the port delays are placed at the mean clock arrival.
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# The SDC sets port loads after the SPEF, and they are timed right only once it is read again.
read_spef $results/6_final.spef

# SLACK
proc worst {delay pins} {
  set ends [find_timing_paths -path_delay $delay -to $pins]
  if {![llength $ends]} { error "no $delay check at the registers' clear and set pins" }
  return [sta::time_sta_ui [[lindex $ends 0] slack]]
}
set async_pins [all_registers -async_pins]
foreach {name value} [list \
  setup_slack_ns    [worst_slack -max] \
  hold_slack_ns     [worst_slack -min] \
  recovery_slack_ns [worst max $async_pins] \
  removal_slack_ns  [worst min $async_pins]] {
  if {abs($value) > 1e6} { error "$name is unconstrained" }
  dict set figures ${corner}_$name $value
}

dict for {name value} $figures { puts "$name = $value" }
