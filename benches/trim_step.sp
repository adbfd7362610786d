trim step bench: pulse width at the TDC inputs against the trim word
* ============================================================================
* trim_step.sp    pulse width at 1.75 V for five trim words
* ============================================================================
* One transient holds six conversions with the rail at 1.75 V: a settling one
* at word 48, then words 0, 16, 32, 48, 63. The word changes while CKV is low,
* 1.5 ns before each clock edge. The front end and its TDC input loads are
* those of the vtc bench.

* ---- supplies and references ---------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  1.75
RSNS  vsns0  vsense 1

* ---- clock, CAL and trim word -----------------------------------------------------
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VLO   lo     0  0
VHI   hi     0  {vdd}
RCAL  lo     cal  1k
RCALB hi     calb 1k
VT5   tsrc5 0  PWL(0 {vdd} 9.5000e-09 {vdd} 9.5500e-09 0 2.9500e-08 0 2.9550e-08 {vdd})
VT4   tsrc4 0  PWL(0 {vdd} 9.5000e-09 {vdd} 9.5500e-09 0 1.9500e-08 0 1.9550e-08 {vdd} 2.9500e-08 {vdd} 2.9550e-08 0 3.9500e-08 0 3.9550e-08 {vdd})
VT3   tsrc3 0  PWL(0 0 4.9500e-08 0 4.9550e-08 {vdd})
VT2   tsrc2 0  PWL(0 0 4.9500e-08 0 4.9550e-08 {vdd})
VT1   tsrc1 0  PWL(0 0 4.9500e-08 0 4.9550e-08 {vdd})
VT0   tsrc0 0  PWL(0 0 4.9500e-08 0 4.9550e-08 {vdd})
RT5   tsrc5 trim5 1k
RT4   tsrc4 trim4 1k
RT3   tsrc3 trim3 1k
RT2   tsrc2 trim2 1k
RT1   tsrc1 trim1 1k
RT0   tsrc0 trim0 1k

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
* line resets on CKV and CKVB, as in the divider step bench
CLCK  ckv  0 120f
CLCKB ckvb 0 100f

.tran 10p 6.0000e-08
.save v(ckv) v(pwm) v(v2d) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* ---- measures -----------------------------------------------------------------------
* conversion 1, word 0
.meas tran ckv1 when v(ckv)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwr1 when v(pwm)='vdd/2' rise=1 td=1.0500e-08
.meas tran v2d1 when v(v2d)='vdd/2' rise=1 td=1.0500e-08
.meas tran w1b0 find v(trim0) at=1.1500e-08
.meas tran w1b1 find v(trim1) at=1.1500e-08
.meas tran w1b2 find v(trim2) at=1.1500e-08
.meas tran w1b3 find v(trim3) at=1.1500e-08
.meas tran w1b4 find v(trim4) at=1.1500e-08
.meas tran w1b5 find v(trim5) at=1.1500e-08
* conversion 2, word 16
.meas tran ckv2 when v(ckv)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwr2 when v(pwm)='vdd/2' rise=1 td=2.0500e-08
.meas tran v2d2 when v(v2d)='vdd/2' rise=1 td=2.0500e-08
.meas tran w2b0 find v(trim0) at=2.1500e-08
.meas tran w2b1 find v(trim1) at=2.1500e-08
.meas tran w2b2 find v(trim2) at=2.1500e-08
.meas tran w2b3 find v(trim3) at=2.1500e-08
.meas tran w2b4 find v(trim4) at=2.1500e-08
.meas tran w2b5 find v(trim5) at=2.1500e-08
* conversion 3, word 32
.meas tran ckv3 when v(ckv)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwr3 when v(pwm)='vdd/2' rise=1 td=3.0500e-08
.meas tran v2d3 when v(v2d)='vdd/2' rise=1 td=3.0500e-08
.meas tran w3b0 find v(trim0) at=3.1500e-08
.meas tran w3b1 find v(trim1) at=3.1500e-08
.meas tran w3b2 find v(trim2) at=3.1500e-08
.meas tran w3b3 find v(trim3) at=3.1500e-08
.meas tran w3b4 find v(trim4) at=3.1500e-08
.meas tran w3b5 find v(trim5) at=3.1500e-08
* conversion 4, word 48
.meas tran ckv4 when v(ckv)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwr4 when v(pwm)='vdd/2' rise=1 td=4.0500e-08
.meas tran v2d4 when v(v2d)='vdd/2' rise=1 td=4.0500e-08
.meas tran w4b0 find v(trim0) at=4.1500e-08
.meas tran w4b1 find v(trim1) at=4.1500e-08
.meas tran w4b2 find v(trim2) at=4.1500e-08
.meas tran w4b3 find v(trim3) at=4.1500e-08
.meas tran w4b4 find v(trim4) at=4.1500e-08
.meas tran w4b5 find v(trim5) at=4.1500e-08
* conversion 5, word 63
.meas tran ckv5 when v(ckv)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwr5 when v(pwm)='vdd/2' rise=1 td=5.0500e-08
.meas tran v2d5 when v(v2d)='vdd/2' rise=1 td=5.0500e-08
.meas tran w5b0 find v(trim0) at=5.1500e-08
.meas tran w5b1 find v(trim1) at=5.1500e-08
.meas tran w5b2 find v(trim2) at=5.1500e-08
.meas tran w5b3 find v(trim3) at=5.1500e-08
.meas tran w5b4 find v(trim4) at=5.1500e-08
.meas tran w5b5 find v(trim5) at=5.1500e-08

.control
set num_threads=1
.endc
.end
