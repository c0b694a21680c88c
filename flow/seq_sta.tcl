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

# PIN TIMING
# Setup and hold are taken at each input port against CLK at its own port: the latest and the
# earliest arrival that would leave zero slack, over every path from the port.
proc port_paths {delay ports} {
  set ends [find_timing_paths -path_delay $delay -from $ports -group_path_count 10000 -endpoint_path_count 2]
  if {![llength $ends]} { error "no $delay path from [get_full_name [lindex $ports 0]]" }
  return $ends
}

proc setup_at_port {ports period} {
  set worst -1e30
  foreach end [port_paths max $ports] {
    set latest [expr {[sta::time_sta_ui [[[$end path] start_path] arrival]] + [sta::time_sta_ui [$end slack]]}]
    set worst [expr {max($worst, $period - $latest)}]
  }
  return $worst
}

proc hold_at_port {ports} {
  set worst -1e30
  foreach end [port_paths min $ports] {
    set earliest [expr {[sta::time_sta_ui [[[$end path] start_path] arrival]] - [sta::time_sta_ui [$end slack]]}]
    set worst [expr {max($worst, $earliest)}]
  }
  return $worst
}

# from CLK at its port to the output port, with the SDC's load
proc output_delay {delay ports} {
  set ends [find_timing_paths -path_delay $delay -to $ports -group_path_count 10000 -endpoint_path_count 2]
  if {![llength $ends]} { error "no $delay path to [get_full_name [lindex $ports 0]]" }
  set times {}
  foreach end $ends { lappend times [sta::time_sta_ui [$end data_arrival_time]] }
  return [tcl::mathfunc::$delay {*}$times]
}

# pin and wire capacitance of an input's net in fF, the largest over a bus
proc port_load {ports} {
  if {![llength $ports]} { error "no port to load" }
  set largest 0
  foreach port $ports {
    set net [[[sta::get_port_pin $port] term] net]
    if {$net eq "NULL"} { error "[get_full_name $port] has no net" }
    set largest [expr {max($largest, [$net capacitance [sta::cmd_scene] max])}]
  }
  return [expr {$largest * 1e15}]
}

set period [get_property [get_clocks CLK] period]
foreach {name ports} {start START en EN tm {TM[*]}} {
  dict set figures ${corner}_${name}_setup_ns [setup_at_port [get_ports $ports] $period]
  dict set figures ${corner}_${name}_hold_ns [hold_at_port [get_ports $ports]]
}
foreach {name ports} {temp {TEMP[*]} done DONE} {
  dict set figures ${corner}_${name}_delay_max_ns [output_delay max [get_ports $ports]]
  dict set figures ${corner}_${name}_delay_min_ns [output_delay min [get_ports $ports]]
}
foreach {name ports} {clk CLK en EN start START tm {TM[*]} trim {TRIM[*]}} {
  dict set figures ${corner}_${name}_cap_ff [port_load [get_ports $ports]]
}

# The logic's own shortest period, register to register with the derate and uncertainty.
set internal [find_timing_paths -path_delay max -from [all_registers] -to [all_registers]]
if {![llength $internal]} { error "no register to register path" }
dict set figures ${corner}_register_period_ns [expr {$period - [sta::time_sta_ui [[lindex $internal 0] slack]]}]

dict for {name value} $figures { puts "$name = $value" }
