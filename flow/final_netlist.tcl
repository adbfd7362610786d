# ----------------------------------------------------------------------------
# final_netlist.tcl    routed netlist with every placed cell
# ----------------------------------------------------------------------------

# 6_final.v leaves out every physical-only cell, antenna diodes among them.
# The power bench needs each cell that holds a device, so this copy keeps
# them all and the SPICE writer drops the empty ones (fill, tap).
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
