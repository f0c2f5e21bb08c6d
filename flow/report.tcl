# Slack of the routed trim search at one corner, cells and area
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# every endpoint constrained but the latch clock
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
check_setup -verbose

puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# the clocked paths alone (registers, the clock gate's enable, cmp and the outputs), without en's bound
proc clock_slack {} {
  set worst ""
  foreach path [find_timing_paths -path_group clk -path_delay max -group_path_count 1] {
    set slack [get_property $path slack]
    if {$worst == "" || $slack < $worst} { set worst $slack }
  }
  if {$worst == ""} { error "no path in the group clk" }
  return $worst
}
puts "clk_setup_slack_ns = [format %.3f [clock_slack]]"

# Fastest clock the routed block meets: the SDC again at shorter periods (port budgets scale with
# it), bisected to 10 ps on the clocked paths. en's bound scales too but is left out.
set fast 1.0
set slow 1000.0
while {$slow - $fast > 0.01} {
  set ::period_ns [expr {($fast + $slow) / 2.0}]
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  if {[clock_slack] >= 0.0} { set slow $::period_ns } else { set fast $::period_ns }
}
puts "clk_min_period_ns = [format %.2f $slow]"

# cells without fillers and taps; area of the die
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match "sg13g2_fill*" [$master getName]] || [string match "sg13g2_decap*" [$master getName]]} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts "flops = [llength [all_registers -edge_triggered -cells]]"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
