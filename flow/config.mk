# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of bucvtc_control
# ----------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ------------------------------------------------------------------
export DESIGN_NAME     = bucvtc_control
export DESIGN_NICKNAME = bucvtc_control
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(FLOW_DESIGN_DIR)/../rtl/bucvtc_control.sv
export SDC_FILE        = $(FLOW_DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The kit's full adders put about 1.1 ns a stage into the ones count at the
# slow corner, so the adders are left to ABC, which maps them to gates.
export ADDER_MAP_FILE =

# ---- corners -----------------------------------------------------------------
# The kit has no Liberty at 1.71 V 0 C or 1.89 V 100 C, so the views that
# bound the converter's ss_cold and ff_hot corners are timed instead. At
# 1.60 V the cold view is the slower one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOW_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# ---- repair ------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ---- netlist for the power bench -------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_netlist.tcl
