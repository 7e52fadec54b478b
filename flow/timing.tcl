# Timing of the routed radmote_ctrl at one corner, with the flow's parasitics
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1

read_db $::env(RADMOTE_ODB)
read_liberty $::env(RADMOTE_LIB)
read_sdc $::env(RADMOTE_SDC)
read_spef $::env(RADMOTE_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"

# Layout checks, the same at every corner
if {[info exists ::env(RADMOTE_LAYOUT_CHECKS)]} {
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
      puts "unrouted: [$net getName]"
      incr unrouted
    }
  }
  puts "unrouted_nets = $unrouted"
  puts "antenna_nets = [check_antennas]"
}
