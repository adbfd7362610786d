# ----------------------------------------------------------------------------
# final_netlist.tcl    routed netlist and worst slack of each corner
# ----------------------------------------------------------------------------

# ---- netlist for the power bench -------------------------------------------------
# 6_final.v leaves out every physical-only cell, antenna diodes among them.
# The power bench needs each cell that holds a device, so this copy keeps
# them all and the SPICE writer drops the empty ones (fill, tap).
write_verilog $::env(RESULTS_DIR)/6_final_cells.v

# ---- worst slack of each corner ----------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]
foreach corner $::env(CORNERS) {
  puts $report [format "%-8s %-6s %.4f" $corner setup [sta::worst_slack -corner $corner -max]]
  puts $report [format "%-8s %-6s %.4f" $corner hold  [sta::worst_slack -corner $corner -min]]
}
close $report
