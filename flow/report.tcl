# ------------------------------------------------------------------------------
# report.tcl: slack and routing checks of the routed logic
# ------------------------------------------------------------------------------
# One session for each corner, with that corner's Liberty and port delays alone.
# flow/run.py sets BIST_RESULTS, BIST_LIBERTY, BIST_CORNER and the SDC's own
# variables, and reads the lines that start with "figure".

read_db $::env(BIST_RESULTS)/6_final.odb
read_liberty $::env(BIST_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)
read_spef $::env(BIST_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min_max -to [get_ports {EN_O WE_O ADDR_O[*] DIN_O[*]}] -format full_clock_expanded -digits 4

# Worst over every check that OpenSTA times: setup, recovery and clock gating
# late, hold, removal and clock gating early.
puts "figure setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# A signal net with two or more terminals and no wire is unrouted.

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "figure unrouted_nets = $unrouted"
puts "figure antenna_nets = [check_antennas]"
