bucvtc control logic co-simulation check
* ============================================================================
* control_cosim_check.sp    control logic through d_cosim, fixed thermometers
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/control_cosim.spice

.param vdd=1.8
.temp 27

* ---- supplies, clock and reset ---------------------------------------------
VVDD     VDD          0    {vdd}
VVSS     VSS          0    0
VCLK     clk_source   VSS  PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK     clk_source   CLK  50
* RST_N is held low across the 5 ns edge, because the co-simulation misses
* a reset that is already low at time zero. A second reset at 67 ns ends the
* code part, and CAL_START at 83 ns starts a search on the 85 ns edge.
VRST     rst_source   VSS  PWL(0 0 12n 0 12.05n {vdd} 67n {vdd} 67.05n 0 76n 0 76.05n {vdd})
RRST     rst_source   RST_N 50
VSTART   start_source VSS  PWL(0 0 83n 0 83.05n {vdd})
RSTART   start_source CAL_START 1k

* ---- thermometer -----------------------------------------------------------
* The edge position in taps (1 V a tap) moves 3 ns after each rising CLK
* edge, as the TDC flops would. From 80 ns the edge follows the trim word
* while CAL is high (9.6 taps plus 0.25 a step, so the search must end on
* word 23) and stays at 2 taps while CAL is low.
VEDGE    fixed        VSS  PWL(0 0 8n 0 8.05n 13 18n 13 18.05n 32 28n 32 28.05n 16
+                              38n 16 38.05n 0 48n 0 48.05n 31 58n 31 58.05n 16)
BEDGE    edge         VSS  V=time < 80n ? v(fixed) : (v(CAL) > {vdd/2} ? 9.6 + 0.25*v(trim) : 2)

BT1      t1_source    VSS  V={vdd}*(v(edge) >  0.5)
BT2      t2_source    VSS  V={vdd}*(v(edge) >  1.5)
BT3      t3_source    VSS  V={vdd}*(v(edge) >  2.5)
BT4      t4_source    VSS  V={vdd}*(v(edge) >  3.5)
BT5      t5_source    VSS  V={vdd}*(v(edge) >  4.5)
BT6      t6_source    VSS  V={vdd}*(v(edge) >  5.5)
BT7      t7_source    VSS  V={vdd}*(v(edge) >  6.5)
BT8      t8_source    VSS  V={vdd}*(v(edge) >  7.5)
BT9      t9_source    VSS  V={vdd}*(v(edge) >  8.5)
BT10     t10_source   VSS  V={vdd}*(v(edge) >  9.5)
BT11     t11_source   VSS  V={vdd}*(v(edge) > 10.5)
BT12     t12_source   VSS  V={vdd}*(v(edge) > 11.5)
BT13     t13_source   VSS  V={vdd}*(v(edge) > 12.5)
BT14     t14_source   VSS  V={vdd}*(v(edge) > 13.5)
BT15     t15_source   VSS  V={vdd}*(v(edge) > 14.5)
BT16     t16_source   VSS  V={vdd}*(v(edge) > 15.5)
BT17     t17_source   VSS  V={vdd}*(v(edge) > 16.5)
BT18     t18_source   VSS  V={vdd}*(v(edge) > 17.5)
BT19     t19_source   VSS  V={vdd}*(v(edge) > 18.5)
BT20     t20_source   VSS  V={vdd}*(v(edge) > 19.5)
BT21     t21_source   VSS  V={vdd}*(v(edge) > 20.5)
BT22     t22_source   VSS  V={vdd}*(v(edge) > 21.5)
BT23     t23_source   VSS  V={vdd}*(v(edge) > 22.5)
BT24     t24_source   VSS  V={vdd}*(v(edge) > 23.5)
BT25     t25_source   VSS  V={vdd}*(v(edge) > 24.5)
BT26     t26_source   VSS  V={vdd}*(v(edge) > 25.5)
BT27     t27_source   VSS  V={vdd}*(v(edge) > 26.5)
BT28     t28_source   VSS  V={vdd}*(v(edge) > 27.5)
BT29     t29_source   VSS  V={vdd}*(v(edge) > 28.5)
BT30     t30_source   VSS  V={vdd}*(v(edge) > 29.5)
BT31     t31_source   VSS  V={vdd}*(v(edge) > 30.5)
BT32     t32_source   VSS  V={vdd}*(v(edge) > 31.5)

RT1      t1_source    T1   1k
RT2      t2_source    T2   1k
RT3      t3_source    T3   1k
RT4      t4_source    T4   1k
RT5      t5_source    T5   1k
RT6      t6_source    T6   1k
RT7      t7_source    T7   1k
RT8      t8_source    T8   1k
RT9      t9_source    T9   1k
RT10     t10_source   T10  1k
RT11     t11_source   T11  1k
RT12     t12_source   T12  1k
RT13     t13_source   T13  1k
RT14     t14_source   T14  1k
RT15     t15_source   T15  1k
RT16     t16_source   T16  1k
RT17     t17_source   T17  1k
RT18     t18_source   T18  1k
RT19     t19_source   T19  1k
RT20     t20_source   T20  1k
RT21     t21_source   T21  1k
RT22     t22_source   T22  1k
RT23     t23_source   T23  1k
RT24     t24_source   T24  1k
RT25     t25_source   T25  1k
RT26     t26_source   T26  1k
RT27     t27_source   T27  1k
RT28     t28_source   T28  1k
RT29     t29_source   T29  1k
RT30     t30_source   T30  1k
RT31     t31_source   T31  1k
RT32     t32_source   T32  1k

* ---- logic -----------------------------------------------------------------
XCONTROL CLK RST_N CAL_START
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ CODE4 CODE3 CODE2 CODE1 CODE0 OVER TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL CAL_DONE VDD VSS control

* ---- loads -----------------------------------------------------------------
CTRIM5   TRIM5        VSS  10f   $ estimate of the switched-load gates
CTRIM4   TRIM4        VSS  10f
CTRIM3   TRIM3        VSS  10f
CTRIM2   TRIM2        VSS  10f
CTRIM1   TRIM1        VSS  10f
CTRIM0   TRIM0        VSS  10f
CCAL     CAL          VSS  10f

* ---- readout ---------------------------------------------------------------
BCODE    code         VSS  V=16*(v(CODE4) > {vdd/2}) + 8*(v(CODE3) > {vdd/2})
+                            + 4*(v(CODE2) > {vdd/2}) + 2*(v(CODE1) > {vdd/2})
+                            + (v(CODE0) > {vdd/2})
BTRIM    trim         VSS  V=32*(v(TRIM5) > {vdd/2}) + 16*(v(TRIM4) > {vdd/2})
+                            + 8*(v(TRIM3) > {vdd/2}) + 4*(v(TRIM2) > {vdd/2})
+                            + 2*(v(TRIM1) > {vdd/2}) + (v(TRIM0) > {vdd/2})

.tran 50p 310n

.meas tran code_11ns     find v(code)      at=11n
.meas tran code_14ns     find v(code)      at=14n
.meas tran code_24ns     find v(code)      at=24n
.meas tran code_34ns     find v(code)      at=34n
.meas tran code_44ns     find v(code)      at=44n
.meas tran code_54ns     find v(code)      at=54n
.meas tran code_64ns     find v(code)      at=64n
.meas tran code_66ns     find v(code)      at=66n
.meas tran code_70ns     find v(code)      at=70n
.meas tran over_24ns     find v(OVER)      at=24n
.meas tran over_34ns     find v(OVER)      at=34n
.meas tran over_64ns     find v(OVER)      at=64n
.meas tran trim_14ns     find v(trim)      at=14n
.meas tran trim_70ns     find v(trim)      at=70n
.meas tran cal_70ns      find v(CAL)       at=70n
.meas tran cal_done_70ns find v(CAL_DONE)  at=70n
.meas tran trim_80ns     find v(trim)      at=80n
.meas tran cal_80ns      find v(CAL)       at=80n
.meas tran cal_90ns      find v(CAL)       at=90n
.meas tran cal_rise      when v(CAL)=0.9      rise=1
.meas tran cal_fall      when v(CAL)=0.9      fall=1
.meas tran cal_done_rise when v(CAL_DONE)=0.9 rise=1
.meas tran cal_done_290ns find v(CAL_DONE) at=290n
.meas tran cal_done_305ns find v(CAL_DONE) at=305n
.meas tran cal_305ns     find v(CAL)       at=305n
.meas tran trim_305ns    find v(trim)      at=305n

.control
set num_threads=1
.endc

.end
