# Routed controller at one corner: worst setup and hold slack, unrouted nets and power
foreach name {CTRL_RESULTS CTRL_LIB CTRL_SDC} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(CTRL_RESULTS)/6_final.odb
read_liberty $::env(CTRL_LIB)
read_spef $::env(CTRL_RESULTS)/6_final.spef
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Recovery and removal count with setup and hold.
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# signal and clock nets with pins to join and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

report_power
set power [sta::design_power [sta::cmd_scene]]
puts "switching_uw = [format %.3f [expr {[lindex $power 1] * 1e6}]]"
puts "power_uw = [format %.3f [expr {[lindex $power 3] * 1e6}]]"
