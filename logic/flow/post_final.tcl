# After the final report, in the same session: the worst setup and hold slack of each corner alone
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $out
