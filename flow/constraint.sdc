# ============================================================================
# constraint.sdc    timing of bucvtc_control inside the converter
# ============================================================================

# ---- clock ---------------------------------------------------------------------
create_clock -name CLK -period 10.0 [get_ports CLK]
set_input_transition 0.05 [get_ports CLK]

# ---- derates -------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- thermometer -----------------------------------------------------------------
# T changes once a conversion, when the TDC's sample clock fires after the
# rising CLK edge that starts it, and the next rising edge captures it. The
# TDC times its sample from the same CLK net as this block's port, so both
# delays count from the port and not from this block's clock tree.
# The latest sample fires 7.5 ns after the edge at ss_cold (rail ramp margin
# run at 2.00 V) and T reaches the logic 0.60 ns later (tdc bench), as the
# design notes record in sections 33 and 49. The driving cell adds its
# delay into the port's load once more, which is kept as margin.
# T never changes ahead of the edge that starts its conversion, so the
# earliest arrival is the edge itself.
set thermometer [get_ports {T[*]}]
set_input_delay -clock CLK -max 8.1 $thermometer
set_input_delay -clock CLK -min 0.0 $thermometer
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $thermometer

# ---- search start ----------------------------------------------------------------
# CAL_START comes from a register of the core on the same clock, which gets
# half the period.
set_input_delay -clock CLK -max 5.0 [get_ports CAL_START]
set_input_delay -clock CLK -min 0.0 [get_ports CAL_START]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CAL_START]

# ---- reset -----------------------------------------------------------------------
# RST_N is asynchronous, so it has no input delay. Its release must still
# reach every register within half a period, which set_max_delay bounds
# through the reset tree. A fall may come at any time, so the removal
# checks are dropped.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RST_N]

# ---- outputs ---------------------------------------------------------------------
# CODE and OVER come from the thermometer register through the ones count and
# are read on the next rising edge. The reader (clock-stretching logic) gets
# half the period for its wire and its own compare, so the count must settle
# within 5 ns of the edge that samples the thermometer. The transistor
# benches read CODE at that time too.
set result [get_ports {CODE[*] OVER}]
set_output_delay -clock CLK -max 5.0 $result
set_output_delay -clock CLK -min 0.0 $result
set_load 0.005 $result

# TRIM and CAL switch loads in the VTC and the divider that must settle
# before the next conversion starts, so they get the same half period.
# CAL_DONE goes to the core like CODE.
set search [get_ports {TRIM[*] CAL}]
set_output_delay -clock CLK -max 5.0 $search
set_output_delay -clock CLK -min 0.0 $search
set_load 0.010 $search

set_output_delay -clock CLK -max 5.0 [get_ports CAL_DONE]
set_output_delay -clock CLK -min 0.0 [get_ports CAL_DONE]
set_load 0.005 [get_ports CAL_DONE]
