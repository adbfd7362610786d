* ============================================================================
* control_cosim.spice    bucvtc_control in Icarus through d_cosim
* ============================================================================

.subckt control CLK RST_N CAL_START
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ CODE4 CODE3 CODE2 CODE1 CODE0 OVER TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL CAL_DONE VDD VSS

* ---- inputs ----------------------------------------------------------------
* Bridge levels are referred to ground, so VSS must be at 0 V.
* One threshold with no band, because an unknown level on CLK would give
* Icarus two rising edges (0 to x, then x to 1).
AIN [CLK RST_N CAL_START
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1]
+ [clk_logic rst_n_logic cal_start_logic
+ t32_logic t31_logic t30_logic t29_logic t28_logic t27_logic t26_logic t25_logic
+ t24_logic t23_logic t22_logic t21_logic t20_logic t19_logic t18_logic t17_logic
+ t16_logic t15_logic t14_logic t13_logic t12_logic t11_logic t10_logic t9_logic
+ t8_logic t7_logic t6_logic t5_logic t4_logic t3_logic t2_logic t1_logic]
+ control_input
.model control_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* ---- logic -----------------------------------------------------------------
* Icarus maps the module's inputs, then its outputs, in declaration order and
* each bus from its most significant bit, which is the order of both vectors.
* ngspice lowers the case of the sim_args path, so a script that writes this
* deck must link the .vvp into its run folder where the path has capitals.
* Hold RST_N low across a rising CLK edge. A reset already low at time zero
* is missed, because ivlng sets every input to 0 before the logic starts, so
* the outputs read 0 rather than their reset values until that edge.
ALOGIC [clk_logic rst_n_logic cal_start_logic
+ t32_logic t31_logic t30_logic t29_logic t28_logic t27_logic t26_logic t25_logic
+ t24_logic t23_logic t22_logic t21_logic t20_logic t19_logic t18_logic t17_logic
+ t16_logic t15_logic t14_logic t13_logic t12_logic t11_logic t10_logic t9_logic
+ t8_logic t7_logic t6_logic t5_logic t4_logic t3_logic t2_logic t1_logic]
+ [code4_logic code3_logic code2_logic code1_logic code0_logic over_logic
+ trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ cal_logic cal_done_logic]
+ control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bucvtc_control.vvp"] delay=50p

* ---- outputs ---------------------------------------------------------------
AOUT [code4_logic code3_logic code2_logic code1_logic code0_logic over_logic
+ trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ cal_logic cal_done_logic]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 OVER
+ trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive
+ cal_drive CAL_DONE]
+ control_output
.model control_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* ---- drivers of the analog side --------------------------------------------
XBTRIM5 trim5_drive VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
XBTRIM4 trim4_drive VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
XBTRIM3 trim3_drive VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
XBTRIM2 trim2_drive VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
XBTRIM1 trim1_drive VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
XBTRIM0 trim0_drive VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
XBCAL   cal_drive   VSS VSS VDD VDD CAL   sky130_fd_sc_hd__buf_2

.ends control
