# ----------------------------------------------------------------------------
# final_checks.tcl
# Corner slack and constraint checks of the routed block
# ----------------------------------------------------------------------------

# worst setup and hold slack at each corner
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $slack_file [format "%-6s %-5s %.4f" $corner $check $slack]
  }
}
close $slack_file

# unclocked registers, unconstrained ports and endpoints, loops
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
