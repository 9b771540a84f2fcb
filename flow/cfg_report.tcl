set derate 0.05
foreach name {CFG_CORNER CFG_LIBERTY CFG_ODB CFG_SPEF CFG_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
foreach name {CFG_LIBERTY CFG_ODB CFG_SPEF CFG_SDC} {
  if {![file readable $::env($name)]} { error "$::env($name) is missing" }
}
set corner $::env(CFG_CORNER)

# one corner a session, as sign-off times it
read_liberty $::env(CFG_LIBERTY)
read_db $::env(CFG_ODB)
read_spef $::env(CFG_SPEF)

# 5% on cells and nets, early and late
foreach {side factor} [list -early [expr {1.0 - $derate}] -late [expr {1.0 + $derate}]] {
  set_timing_derate $side -cell_delay $factor
  set_timing_derate $side -net_delay $factor
}

set ::clock_tree_built 1
read_sdc $::env(CFG_SDC)
# the SDC's loads are timed only once the parasitics are read again
read_spef $::env(CFG_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_check_types -max_delay -min_delay -recovery -removal -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 1
report_checks -path_delay min -group_path_count 1

# worst slack, recovery and removal included
foreach {side name} {max setup min hold} {
  set slack [sta::worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained $name path at the $corner corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
puts [format "derate_pct = %g" [expr {round($derate * 1000) / 10.0}]]

# cells and area, fill and taps aside
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
