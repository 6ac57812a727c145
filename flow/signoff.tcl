# lp_counter routed checks

set results $::env(FLOW_RESULTS)
set libs $::env(FLOW_LIBS)

# load the routed design at both corners
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# size of the logic
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master isEndCap] || [string match *tapvpwrvgnd* [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
puts "flow: $cells cells, [format %.1f [expr { $area / $dbu / $dbu }]] um2 without fill and taps"

# worst slack of both corners
set setup 1e30
set hold 1e30
foreach corner {slow fast} {
  set corner_setup [sta::worst_slack -max -corner $corner]
  set corner_hold [sta::worst_slack -min -corner $corner]
  puts "flow: $corner setup [format %.3f $corner_setup] ns, hold [format %.3f $corner_hold] ns"
  set setup [expr { min($setup, $corner_setup) }]
  set hold [expr { min($hold, $corner_hold) }]
}
if { $setup > 1e3 || $hold > 1e3 } {
  error "no timed path at one corner"
}

# routing DRC of the final database
set drc_file [file join $results 6_final_drc.rpt]
drt::check_drc -output_file $drc_file
set drc 0
set stream [open $drc_file]
while { [gets $stream line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $stream

# antenna rule
set antenna [check_antennas]

# nets with pins but no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "flow: $drc routing DRC, $antenna antenna, $unrouted unrouted"

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "violations = [expr { $drc + $antenna + $unrouted }]"
