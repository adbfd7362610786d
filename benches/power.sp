power bench: whole converter and gate-level logic at 100 MS/s over the rail range
* ============================================================================
* power.sp    power of the converter by block, logic as kit cells
* ============================================================================
* The blocks are wired as in the converter top, but each block has its own
* supply source so that its share can be measured. Keep the two in step.

.include ../build/logic/bucvtc_control.spice

* ---- supplies --------------------------------------------------------------
VDDDIV vdd_div   0  {vdd}
VDDVTC vdd_vtc   0  {vdd}
VDDTDC vdd_tdc   0  {vdd}
VDDLOG vdd_logic 0  {vdd}

* ---- inputs ----------------------------------------------------------------
* One part of the rail ramp: the first conversion is discarded, and the
* power bench (bucvtc/power.py) sets each part's rails and times.
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(0 1.55 11n 1.55 101n 1.95 120n 1.95)
RSNS  vsns0  vsense 1
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
* RST_N falls at 0.25 ns, so every flop of the logic starts from its reset state
VRST  rst0   0  PWL(0 {vdd} 0.2n {vdd} 0.25n 0 0.6n 0 0.65n {vdd})
RRST  rst0   rst_n 1k
VCAL  cal0   0  0
RCAL  cal0   cal_start 1k

* ---- converter -------------------------------------------------------------
XPCAL calb cal vdd_div vdd_div sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCAL calb cal 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XDIV vsense vref cal calb vns vps vnb vpb vdd_div 0 divider
XVTC clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm v2d ckv ckvb vdd_vtc 0 vtc_core
XTDC pwm v2d ckv ckvb vnb vpb
+ t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ vdd_tdc 0 tdc

CWVNB vnb  0 20f    $ 100 um, divider to TDC
CWVPB vpb  0 20f    $ 100 um, divider to TDC
CWPWM pwm  0 6f     $ 30 um, core to TDC latch
CWCKV ckv  0 6f     $ 30 um, core to TDC latch
CWCKB ckvb 0 6f     $ 30 um, core to TDC latch

* ---- logic -----------------------------------------------------------------
XCTL  clk rst_n cal_start
+ t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ code4 code3 code2 code1 code0 over trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done
+ vdd_logic 0 bucvtc_control

* ---- loads -----------------------------------------------------------------
CTRIM5 trim5 0 10f    $ 50 um to the trim load
CTRIM4 trim4 0 10f
CTRIM3 trim3 0 10f
CTRIM2 trim2 0 10f
CTRIM1 trim1 0 10f
CTRIM0 trim0 0 10f
CCAL   cal   0 10f    $ 50 um to the divider
CCODE4 code4 0 5f     $ input of the clock-stretching logic
CCODE3 code3 0 5f
CCODE2 code2 0 5f
CCODE1 code1 0 5f
CCODE0 code0 0 5f
COVER  over  0 5f
CDONE  cal_done 0 5f

* The trapezoidal method stopped on a clock edge at 171 ns (timestep too
* small) with the gate-level logic in place, so Gear integration is used.
.option method=gear
.tran 20p 117n
.save i(vdddiv) i(vddvtc) i(vddtdc) i(vddlog) i(vref) i(vsns) i(vclk) v(vsns0) v(vref) v(clk)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(over)

* ---- power over the measured conversions ------------------------------------
.meas tran p_div    avg par('-i(vdddiv)*vdd') from=11n to=111n
.meas tran p_vtc    avg par('-i(vddvtc)*vdd') from=11n to=111n
.meas tran p_tdc    avg par('-i(vddtdc)*vdd') from=11n to=111n
.meas tran p_logic  avg par('-i(vddlog)*vdd') from=11n to=111n
.meas tran p_ref    avg par('-i(vref)*1.75') from=11n to=111n
.meas tran p_rail   avg par('-i(vsns)*v(vsns0)') from=11n to=111n
.meas tran p_clock  avg par('-i(vclk)*v(clk)') from=11n to=111n

.meas tran divider_mw  param='(p_div+p_ref+p_rail)*1e3'
.meas tran vtc_core_mw param='p_vtc*1e3'
.meas tran tdc_mw      param='p_tdc*1e3'
.meas tran logic_mw    param='p_logic*1e3'
.meas tran clock_mw    param='p_clock*1e3'
.meas tran rail_mw     param='p_rail*1e3'
.meas tran total_mw    param='(p_div+p_vtc+p_tdc+p_logic+p_ref+p_rail+p_clock)*1e3'

* ---- codes of the gate-level logic at both ends of the part -------------------
.meas tran c4a find v(code4) at=26n
.meas tran c3a find v(code3) at=26n
.meas tran c2a find v(code2) at=26n
.meas tran c1a find v(code1) at=26n
.meas tran c0a find v(code0) at=26n
.meas tran c4b find v(code4) at=116n
.meas tran c3b find v(code3) at=116n
.meas tran c2b find v(code2) at=116n
.meas tran c1b find v(code1) at=116n
.meas tran c0b find v(code0) at=116n
.meas tran code_first param='16*(c4a>vdd/2)+8*(c3a>vdd/2)+4*(c2a>vdd/2)+2*(c1a>vdd/2)+(c0a>vdd/2)'
.meas tran code_last  param='16*(c4b>vdd/2)+8*(c3b>vdd/2)+4*(c2b>vdd/2)+2*(c1b>vdd/2)+(c0b>vdd/2)'

.control
set num_threads=1
.endc

.end
