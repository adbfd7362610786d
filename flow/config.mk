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

# ---- synthesis -----------------------------------------------------------------
# ABC maps for the typical Liberty, where two-stage cells look cheap. At the
# slow corner the three-input XORs, the non-inverting AND-OR gates and the
# widest inverting ones take 0.6 to 1.4 ns, so they are kept out of the design.
export ADDER_MAP_FILE =
SLOW_CELLS = xor3 xnor3 maj3 fa fah fahcin fahcon ha mux2 mux4 \
             and3 and3b and4 and4b and4bb or3 or3b or4 or4b or4bb \
             a21o a21bo a211o a2111o a22o a221o a2bb2o a31o a311o a32o a41o \
             o21a o21ba o211a o2111a o22a o221a o2bb2a o31a o311a o32a o41a \
             a2111oi a221oi a222oi a311oi a32oi a41oi \
             o2111ai o221ai o311ai o32ai o41ai nor4 nor4b nor4bb
export DONT_USE_CELLS = $(foreach cell,$(SLOW_CELLS),sky130_fd_sc_hd__$(cell)_*)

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

# ---- ports and repair ----------------------------------------------------------
# CODE drives a 5 fF load, so the outputs get no port buffer, which would
# cost 0.3 ns of the half period.
export BUFFER_PORTS_ARGS  = -inputs
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- netlist for the power bench -------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_netlist.tcl
