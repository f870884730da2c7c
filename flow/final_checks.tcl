# ------------------------------------------------------------------
# final_checks.tcl  --  slack by corner and unrouted nets
# ------------------------------------------------------------------
# Sourced by the stock flow after its final report, on the routed and
# extracted design, so the numbers are those of the final timing.

set report [open [file join $::env(REPORTS_DIR) 6_nowsem_checks.rpt] w]

# worst slack at each corner
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}

# signal nets with two pins or more and no wire
set checked  0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr checked
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $report "nets_checked $checked"
puts $report "unrouted_nets $unrouted"

close $report
