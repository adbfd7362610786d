vtc edges bench: V1, V2, PWM and V2D against the rail, for the Python model
* ============================================================================
* vtc_edges.sp    VTC edges at 11 rail points, reset trim word
* ============================================================================
* One transient holds 12 conversions: a settling one at 1.50 V, then one at
* each rail point from 1.50 to 2.00 V in 50 mV steps. The rail moves 4 ns
* before each clock edge, through the compensated divider as in use. The
* front end and its TDC input loads are those of the trim step bench, and
* TRIM is the logic's reset word, 48.

* ---- supplies and references ---------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(
+ 0 1.5000
+ 1.7000e-08 1.5000 1.7100e-08 1.5500
+ 2.7000e-08 1.5500 2.7100e-08 1.6000
+ 3.7000e-08 1.6000 3.7100e-08 1.6500
+ 4.7000e-08 1.6500 4.7100e-08 1.7000
+ 5.7000e-08 1.7000 5.7100e-08 1.7500
+ 6.7000e-08 1.7500 6.7100e-08 1.8000
+ 7.7000e-08 1.8000 7.7100e-08 1.8500
+ 8.7000e-08 1.8500 8.7100e-08 1.9000
+ 9.7000e-08 1.9000 9.7100e-08 1.9500
+ 1.0700e-07 1.9500 1.0710e-07 2.0000)
RSNS  vsns0  vsense 1

* ---- clock and static controls -------------------------------------------------
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VLO   lo     0  0
VHI   hi     0  {vdd}
RCAL  lo     cal  1k
RCALB hi     calb 1k

* TRIM = 48 = 110000
RT5   hi     trim5 1k
RT4   hi     trim4 1k
RT3   lo     trim3 1k
RT2   lo     trim2 1k
RT1   lo     trim1 1k
RT0   lo     trim0 1k

* ---- converter front end and TDC input loads ----------------------------------------
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider
XVTC  clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm v2d ckv ckvb vdd 0 vtc_core
XLPWM pwm     0 0 vdd vdd pwmd    sky130_fd_sc_hd__buf_1
XLV2D v2d     0 0 vdd vdd v2db    sky130_fd_sc_hd__inv_1
XLSET pwmd v2db ckv lo hi 0 0 vdd vdd launchb sky130_fd_sc_hd__a32oi_1
XLOUT launchb 0 0 vdd vdd launch  sky130_fd_sc_hd__inv_1
XLSMP ckv v2d lo hi lo 0 0 vdd vdd doneb sky130_fd_sc_hd__a221oi_1
XLCLR lo lo ckvb 0 0 vdd vdd clrb sky130_fd_sc_hd__o21ai_1
CWPWM pwm  0 8f     $ 40 um, core to the TDC
CWV2D v2d  0 10f    $ 50 um, core to both latches
CWCKV ckv  0 10f    $ 50 um, core to both latches
CWCKB ckvb 0 8f     $ 40 um, core to the clear latch
* line resets on CKV and CKVB, as in the trim step bench
CLCK  ckv  0 120f
CLCKB ckvb 0 100f

.tran 10p 1.2050e-07
.save v(ckv) v(pwm) v(v2d) v(xvtc.v1) v(xvtc.v2)

* ---- measures -----------------------------------------------------------------------
* conversion 1, rail 1.500 V
.meas tran ckv1   when v(ckv)='vdd/2' rise=1 td=1.0500e-08
.meas tran ckvf1  when v(ckv)='vdd/2' fall=1 td=1.0500e-08
.meas tran v1f1   when v(xvtc.v1)='vdd/2' fall=1 td=1.0500e-08
.meas tran v2r1   when v(xvtc.v2)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwr1   when v(pwm)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwf1   when v(pwm)='vdd/2' fall=1 td=1.0500e-08
.meas tran v2d1   when v(v2d)='vdd/2' rise=1 td=1.0500e-08
* conversion 2, rail 1.550 V
.meas tran ckv2   when v(ckv)='vdd/2' rise=1 td=2.0500e-08
.meas tran ckvf2  when v(ckv)='vdd/2' fall=1 td=2.0500e-08
.meas tran v1f2   when v(xvtc.v1)='vdd/2' fall=1 td=2.0500e-08
.meas tran v2r2   when v(xvtc.v2)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwr2   when v(pwm)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwf2   when v(pwm)='vdd/2' fall=1 td=2.0500e-08
.meas tran v2d2   when v(v2d)='vdd/2' rise=1 td=2.0500e-08
* conversion 3, rail 1.600 V
.meas tran ckv3   when v(ckv)='vdd/2' rise=1 td=3.0500e-08
.meas tran ckvf3  when v(ckv)='vdd/2' fall=1 td=3.0500e-08
.meas tran v1f3   when v(xvtc.v1)='vdd/2' fall=1 td=3.0500e-08
.meas tran v2r3   when v(xvtc.v2)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwr3   when v(pwm)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwf3   when v(pwm)='vdd/2' fall=1 td=3.0500e-08
.meas tran v2d3   when v(v2d)='vdd/2' rise=1 td=3.0500e-08
* conversion 4, rail 1.650 V
.meas tran ckv4   when v(ckv)='vdd/2' rise=1 td=4.0500e-08
.meas tran ckvf4  when v(ckv)='vdd/2' fall=1 td=4.0500e-08
.meas tran v1f4   when v(xvtc.v1)='vdd/2' fall=1 td=4.0500e-08
.meas tran v2r4   when v(xvtc.v2)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwr4   when v(pwm)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwf4   when v(pwm)='vdd/2' fall=1 td=4.0500e-08
.meas tran v2d4   when v(v2d)='vdd/2' rise=1 td=4.0500e-08
* conversion 5, rail 1.700 V
.meas tran ckv5   when v(ckv)='vdd/2' rise=1 td=5.0500e-08
.meas tran ckvf5  when v(ckv)='vdd/2' fall=1 td=5.0500e-08
.meas tran v1f5   when v(xvtc.v1)='vdd/2' fall=1 td=5.0500e-08
.meas tran v2r5   when v(xvtc.v2)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwr5   when v(pwm)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwf5   when v(pwm)='vdd/2' fall=1 td=5.0500e-08
.meas tran v2d5   when v(v2d)='vdd/2' rise=1 td=5.0500e-08
* conversion 6, rail 1.750 V
.meas tran ckv6   when v(ckv)='vdd/2' rise=1 td=6.0500e-08
.meas tran ckvf6  when v(ckv)='vdd/2' fall=1 td=6.0500e-08
.meas tran v1f6   when v(xvtc.v1)='vdd/2' fall=1 td=6.0500e-08
.meas tran v2r6   when v(xvtc.v2)='vdd/2' rise=1 td=6.0500e-08
.meas tran pwr6   when v(pwm)='vdd/2' rise=1 td=6.0500e-08
.meas tran pwf6   when v(pwm)='vdd/2' fall=1 td=6.0500e-08
.meas tran v2d6   when v(v2d)='vdd/2' rise=1 td=6.0500e-08
* conversion 7, rail 1.800 V
.meas tran ckv7   when v(ckv)='vdd/2' rise=1 td=7.0500e-08
.meas tran ckvf7  when v(ckv)='vdd/2' fall=1 td=7.0500e-08
.meas tran v1f7   when v(xvtc.v1)='vdd/2' fall=1 td=7.0500e-08
.meas tran v2r7   when v(xvtc.v2)='vdd/2' rise=1 td=7.0500e-08
.meas tran pwr7   when v(pwm)='vdd/2' rise=1 td=7.0500e-08
.meas tran pwf7   when v(pwm)='vdd/2' fall=1 td=7.0500e-08
.meas tran v2d7   when v(v2d)='vdd/2' rise=1 td=7.0500e-08
* conversion 8, rail 1.850 V
.meas tran ckv8   when v(ckv)='vdd/2' rise=1 td=8.0500e-08
.meas tran ckvf8  when v(ckv)='vdd/2' fall=1 td=8.0500e-08
.meas tran v1f8   when v(xvtc.v1)='vdd/2' fall=1 td=8.0500e-08
.meas tran v2r8   when v(xvtc.v2)='vdd/2' rise=1 td=8.0500e-08
.meas tran pwr8   when v(pwm)='vdd/2' rise=1 td=8.0500e-08
.meas tran pwf8   when v(pwm)='vdd/2' fall=1 td=8.0500e-08
.meas tran v2d8   when v(v2d)='vdd/2' rise=1 td=8.0500e-08
* conversion 9, rail 1.900 V
.meas tran ckv9   when v(ckv)='vdd/2' rise=1 td=9.0500e-08
.meas tran ckvf9  when v(ckv)='vdd/2' fall=1 td=9.0500e-08
.meas tran v1f9   when v(xvtc.v1)='vdd/2' fall=1 td=9.0500e-08
.meas tran v2r9   when v(xvtc.v2)='vdd/2' rise=1 td=9.0500e-08
.meas tran pwr9   when v(pwm)='vdd/2' rise=1 td=9.0500e-08
.meas tran pwf9   when v(pwm)='vdd/2' fall=1 td=9.0500e-08
.meas tran v2d9   when v(v2d)='vdd/2' rise=1 td=9.0500e-08
* conversion 10, rail 1.950 V
.meas tran ckv10  when v(ckv)='vdd/2' rise=1 td=1.0050e-07
.meas tran ckvf10 when v(ckv)='vdd/2' fall=1 td=1.0050e-07
.meas tran v1f10  when v(xvtc.v1)='vdd/2' fall=1 td=1.0050e-07
.meas tran v2r10  when v(xvtc.v2)='vdd/2' rise=1 td=1.0050e-07
.meas tran pwr10  when v(pwm)='vdd/2' rise=1 td=1.0050e-07
.meas tran pwf10  when v(pwm)='vdd/2' fall=1 td=1.0050e-07
.meas tran v2d10  when v(v2d)='vdd/2' rise=1 td=1.0050e-07
* conversion 11, rail 2.000 V
.meas tran ckv11  when v(ckv)='vdd/2' rise=1 td=1.1050e-07
.meas tran ckvf11 when v(ckv)='vdd/2' fall=1 td=1.1050e-07
.meas tran v1f11  when v(xvtc.v1)='vdd/2' fall=1 td=1.1050e-07
.meas tran v2r11  when v(xvtc.v2)='vdd/2' rise=1 td=1.1050e-07
.meas tran pwr11  when v(pwm)='vdd/2' rise=1 td=1.1050e-07
.meas tran pwf11  when v(pwm)='vdd/2' fall=1 td=1.1050e-07
.meas tran v2d11  when v(v2d)='vdd/2' rise=1 td=1.1050e-07

.control
set num_threads=1
.endc
.end
