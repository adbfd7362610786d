power bench: whole converter at 100 MS/s over the rail range
* ============================================================================
* power.sp    supply, rail and reference power of the whole converter
* ============================================================================
* 21 conversions on a rail ramp from 1.55 to 1.95 V; the first is discarded.
* The logic runs in Icarus through d_cosim and draws no current, so its
* share is not in the figure; the TRIM drivers are kit cells and are counted.

.include ../cells/bucvtc.spice
.include control_cosim.spice

.param vdd=1.8

* ---- supplies and inputs -------------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(0 1.55 11n 1.55 201n 1.95 220n 1.95)
RSNS  vsns0  vsense 1
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VRST  rst0   0  PWL(0 {vdd} 0.2n {vdd} 0.25n 0 0.6n 0 0.65n {vdd})
RRST  rst0   rst_n 1k
VCAL  cal0   0  0
RCAL  cal0   cal_start 1k

* ---- converter and logic ---------------------------------------------------------
XCTL  clk rst_n cal_start
+ t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ code4 code3 code2 code1 code0 over trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done vdd 0 control
XTOP  vsense vref clk cal trim5 trim4 trim3 trim2 trim1 trim0
+ t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ vdd 0 bucvtc

.tran 20p 212n
.save i(vdd) i(vref) i(vsns) v(vsns0) v(code0)

* ---- power over conversions 1 to 20 ------------------------------------------------
.meas tran p_vdd avg par('-i(vdd)*vdd') from=11n to=211n
.meas tran p_ref avg par('-i(vref)*1.75') from=11n to=211n
.meas tran p_rail avg par('-i(vsns)*v(vsns0)') from=11n to=211n
.meas tran total_mw param='(p_vdd+p_ref+p_rail)*1e3'
.meas tran rail_mw param='p_rail*1e3'
.end
