vtc_core bench: drawn VTC core alone over the rail range
* ============================================================================
* vtc_core.sp    VTC core pulse width over 17 rail points
* ============================================================================
* The divider is replaced by its tap impedances. Each starving tap is a
* compensated pair, so it follows a rail step at once like the real string:
* k times the rail through the tap's resistance, and a MIM divider of the
* same ratio from the rail. The bias taps sit on VREF through their own
* resistance and decoupling. The loads are the TDC's input gates.

.param tap_vns = {45/50}
.param tap_vps = {18/50}
.param tap_vnb = {40/50}
.param tap_vpb = {24/50}

* ---- supplies and rail -------------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(
+ 0 1.5500
+ 1.7000e-08 1.5500 1.7100e-08 1.5750
+ 2.7000e-08 1.5750 2.7100e-08 1.6000
+ 3.7000e-08 1.6000 3.7100e-08 1.6250
+ 4.7000e-08 1.6250 4.7100e-08 1.6500
+ 5.7000e-08 1.6500 5.7100e-08 1.6750
+ 6.7000e-08 1.6750 6.7100e-08 1.7000
+ 7.7000e-08 1.7000 7.7100e-08 1.7250
+ 8.7000e-08 1.7250 8.7100e-08 1.7500
+ 9.7000e-08 1.7500 9.7100e-08 1.7750
+ 1.0700e-07 1.7750 1.0710e-07 1.8000
+ 1.1700e-07 1.8000 1.1710e-07 1.8250
+ 1.2700e-07 1.8250 1.2710e-07 1.8500
+ 1.3700e-07 1.8500 1.3710e-07 1.8750
+ 1.4700e-07 1.8750 1.4710e-07 1.9000
+ 1.5700e-07 1.9000 1.5710e-07 1.9250
+ 1.6700e-07 1.9250 1.6710e-07 1.9500)
RSNS  vsns0  vsense 1

* ---- tap impedances ------------------------------------------------------------
* 50 units of about 2.6 kohm: 12 kohm behind VNS, 30 kohm behind VPS,
* 21 kohm behind VNB and 32 kohm behind VPB.
BVNS  vns_src 0 V={tap_vns*v(vsense)}
XRNS  vns_src vns 0 sky130_fd_pr__res_high_po w=0.35 l=7.4
XCNT  vsense vns sky130_fd_pr__cap_mim_m3_1 w=47.7 l=47.7
XCNB  vns 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
BVPS  vps_src 0 V={tap_vps*v(vsense)}
XRPS  vps_src vps 0 sky130_fd_pr__res_high_po w=0.35 l=19
XCPT  vsense vps sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCPB  vps 0 sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
BVNB  vnb_src 0 V={tap_vnb*v(vref)}
XRNB  vnb_src vnb 0 sky130_fd_pr__res_high_po w=0.35 l=13.2
XCBN  vnb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
BVPB  vpb_src 0 V={tap_vpb*v(vref)}
XRPB  vpb_src vpb 0 sky130_fd_pr__res_high_po w=0.35 l=20
XCBP  vpb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---- clock and trim ----------------------------------------------------------------
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VLO   lo     0  0
VHI   hi     0  {vdd}

* TRIM = 48 = 110000, the logic's reset word
RT5   hi     trim5 1k
RT4   hi     trim4 1k
RT3   lo     trim3 1k
RT2   lo     trim2 1k
RT1   lo     trim1 1k
RT0   lo     trim0 1k

* ---- core --------------------------------------------------------------------------
XDUT  clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm v2d ckv ckvb vdd 0 vtc_core

* ---- TDC input gates and their wire ----------------------------------------------
XLPWM pwm 0 0 vdd vdd pwmd sky130_fd_sc_hd__buf_1
XLV2D v2d 0 0 vdd vdd v2db sky130_fd_sc_hd__inv_1
XLSET pwmd v2db ckv lo hi 0 0 vdd vdd launchb sky130_fd_sc_hd__a32oi_1
XLSMP ckv v2d lo hi lo 0 0 vdd vdd doneb sky130_fd_sc_hd__a221oi_1
XLCLR lo lo ckvb 0 0 vdd vdd clrb sky130_fd_sc_hd__o21ai_1
CWPWM pwm  0 8f     $ 40 um, core to the TDC
CWV2D v2d  0 10f    $ 50 um, core to both latches
CWCKV ckv  0 10f    $ 50 um, core to both latches
CWCKB ckvb 0 8f     $ 40 um, core to the clear latch

.tran 20p 181n
.save v(ckv) v(pwm) v(xdut.v1) v(xdut.v2)

* ---- measures ----------------------------------------------------------------------
.meas tran ckv1  when v(ckv)='vdd/2' rise=1 td=1.0500e-08
.meas tran ckvf1 when v(ckv)='vdd/2' fall=1 td=1.0500e-08
.meas tran v1f1  when v(xdut.v1)='vdd/2' fall=1 td=1.0500e-08
.meas tran v2r1  when v(xdut.v2)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwr1  when v(pwm)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwf1  when v(pwm)='vdd/2' fall=1 td=1.0500e-08
.meas tran ckv2  when v(ckv)='vdd/2' rise=1 td=2.0500e-08
.meas tran ckvf2 when v(ckv)='vdd/2' fall=1 td=2.0500e-08
.meas tran v1f2  when v(xdut.v1)='vdd/2' fall=1 td=2.0500e-08
.meas tran v2r2  when v(xdut.v2)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwr2  when v(pwm)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwf2  when v(pwm)='vdd/2' fall=1 td=2.0500e-08
.meas tran ckv3  when v(ckv)='vdd/2' rise=1 td=3.0500e-08
.meas tran ckvf3 when v(ckv)='vdd/2' fall=1 td=3.0500e-08
.meas tran v1f3  when v(xdut.v1)='vdd/2' fall=1 td=3.0500e-08
.meas tran v2r3  when v(xdut.v2)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwr3  when v(pwm)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwf3  when v(pwm)='vdd/2' fall=1 td=3.0500e-08
.meas tran ckv4  when v(ckv)='vdd/2' rise=1 td=4.0500e-08
.meas tran ckvf4 when v(ckv)='vdd/2' fall=1 td=4.0500e-08
.meas tran v1f4  when v(xdut.v1)='vdd/2' fall=1 td=4.0500e-08
.meas tran v2r4  when v(xdut.v2)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwr4  when v(pwm)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwf4  when v(pwm)='vdd/2' fall=1 td=4.0500e-08
.meas tran ckv5  when v(ckv)='vdd/2' rise=1 td=5.0500e-08
.meas tran ckvf5 when v(ckv)='vdd/2' fall=1 td=5.0500e-08
.meas tran v1f5  when v(xdut.v1)='vdd/2' fall=1 td=5.0500e-08
.meas tran v2r5  when v(xdut.v2)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwr5  when v(pwm)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwf5  when v(pwm)='vdd/2' fall=1 td=5.0500e-08
.meas tran ckv6  when v(ckv)='vdd/2' rise=1 td=6.0500e-08
.meas tran ckvf6 when v(ckv)='vdd/2' fall=1 td=6.0500e-08
.meas tran v1f6  when v(xdut.v1)='vdd/2' fall=1 td=6.0500e-08
.meas tran v2r6  when v(xdut.v2)='vdd/2' rise=1 td=6.0500e-08
.meas tran pwr6  when v(pwm)='vdd/2' rise=1 td=6.0500e-08
.meas tran pwf6  when v(pwm)='vdd/2' fall=1 td=6.0500e-08
.meas tran ckv7  when v(ckv)='vdd/2' rise=1 td=7.0500e-08
.meas tran ckvf7 when v(ckv)='vdd/2' fall=1 td=7.0500e-08
.meas tran v1f7  when v(xdut.v1)='vdd/2' fall=1 td=7.0500e-08
.meas tran v2r7  when v(xdut.v2)='vdd/2' rise=1 td=7.0500e-08
.meas tran pwr7  when v(pwm)='vdd/2' rise=1 td=7.0500e-08
.meas tran pwf7  when v(pwm)='vdd/2' fall=1 td=7.0500e-08
.meas tran ckv8  when v(ckv)='vdd/2' rise=1 td=8.0500e-08
.meas tran ckvf8 when v(ckv)='vdd/2' fall=1 td=8.0500e-08
.meas tran v1f8  when v(xdut.v1)='vdd/2' fall=1 td=8.0500e-08
.meas tran v2r8  when v(xdut.v2)='vdd/2' rise=1 td=8.0500e-08
.meas tran pwr8  when v(pwm)='vdd/2' rise=1 td=8.0500e-08
.meas tran pwf8  when v(pwm)='vdd/2' fall=1 td=8.0500e-08
.meas tran ckv9  when v(ckv)='vdd/2' rise=1 td=9.0500e-08
.meas tran ckvf9 when v(ckv)='vdd/2' fall=1 td=9.0500e-08
.meas tran v1f9  when v(xdut.v1)='vdd/2' fall=1 td=9.0500e-08
.meas tran v2r9  when v(xdut.v2)='vdd/2' rise=1 td=9.0500e-08
.meas tran pwr9  when v(pwm)='vdd/2' rise=1 td=9.0500e-08
.meas tran pwf9  when v(pwm)='vdd/2' fall=1 td=9.0500e-08
.meas tran ckv10  when v(ckv)='vdd/2' rise=1 td=1.0050e-07
.meas tran ckvf10 when v(ckv)='vdd/2' fall=1 td=1.0050e-07
.meas tran v1f10  when v(xdut.v1)='vdd/2' fall=1 td=1.0050e-07
.meas tran v2r10  when v(xdut.v2)='vdd/2' rise=1 td=1.0050e-07
.meas tran pwr10  when v(pwm)='vdd/2' rise=1 td=1.0050e-07
.meas tran pwf10  when v(pwm)='vdd/2' fall=1 td=1.0050e-07
.meas tran ckv11  when v(ckv)='vdd/2' rise=1 td=1.1050e-07
.meas tran ckvf11 when v(ckv)='vdd/2' fall=1 td=1.1050e-07
.meas tran v1f11  when v(xdut.v1)='vdd/2' fall=1 td=1.1050e-07
.meas tran v2r11  when v(xdut.v2)='vdd/2' rise=1 td=1.1050e-07
.meas tran pwr11  when v(pwm)='vdd/2' rise=1 td=1.1050e-07
.meas tran pwf11  when v(pwm)='vdd/2' fall=1 td=1.1050e-07
.meas tran ckv12  when v(ckv)='vdd/2' rise=1 td=1.2050e-07
.meas tran ckvf12 when v(ckv)='vdd/2' fall=1 td=1.2050e-07
.meas tran v1f12  when v(xdut.v1)='vdd/2' fall=1 td=1.2050e-07
.meas tran v2r12  when v(xdut.v2)='vdd/2' rise=1 td=1.2050e-07
.meas tran pwr12  when v(pwm)='vdd/2' rise=1 td=1.2050e-07
.meas tran pwf12  when v(pwm)='vdd/2' fall=1 td=1.2050e-07
.meas tran ckv13  when v(ckv)='vdd/2' rise=1 td=1.3050e-07
.meas tran ckvf13 when v(ckv)='vdd/2' fall=1 td=1.3050e-07
.meas tran v1f13  when v(xdut.v1)='vdd/2' fall=1 td=1.3050e-07
.meas tran v2r13  when v(xdut.v2)='vdd/2' rise=1 td=1.3050e-07
.meas tran pwr13  when v(pwm)='vdd/2' rise=1 td=1.3050e-07
.meas tran pwf13  when v(pwm)='vdd/2' fall=1 td=1.3050e-07
.meas tran ckv14  when v(ckv)='vdd/2' rise=1 td=1.4050e-07
.meas tran ckvf14 when v(ckv)='vdd/2' fall=1 td=1.4050e-07
.meas tran v1f14  when v(xdut.v1)='vdd/2' fall=1 td=1.4050e-07
.meas tran v2r14  when v(xdut.v2)='vdd/2' rise=1 td=1.4050e-07
.meas tran pwr14  when v(pwm)='vdd/2' rise=1 td=1.4050e-07
.meas tran pwf14  when v(pwm)='vdd/2' fall=1 td=1.4050e-07
.meas tran ckv15  when v(ckv)='vdd/2' rise=1 td=1.5050e-07
.meas tran ckvf15 when v(ckv)='vdd/2' fall=1 td=1.5050e-07
.meas tran v1f15  when v(xdut.v1)='vdd/2' fall=1 td=1.5050e-07
.meas tran v2r15  when v(xdut.v2)='vdd/2' rise=1 td=1.5050e-07
.meas tran pwr15  when v(pwm)='vdd/2' rise=1 td=1.5050e-07
.meas tran pwf15  when v(pwm)='vdd/2' fall=1 td=1.5050e-07
.meas tran ckv16  when v(ckv)='vdd/2' rise=1 td=1.6050e-07
.meas tran ckvf16 when v(ckv)='vdd/2' fall=1 td=1.6050e-07
.meas tran v1f16  when v(xdut.v1)='vdd/2' fall=1 td=1.6050e-07
.meas tran v2r16  when v(xdut.v2)='vdd/2' rise=1 td=1.6050e-07
.meas tran pwr16  when v(pwm)='vdd/2' rise=1 td=1.6050e-07
.meas tran pwf16  when v(pwm)='vdd/2' fall=1 td=1.6050e-07
.meas tran ckv17  when v(ckv)='vdd/2' rise=1 td=1.7050e-07
.meas tran ckvf17 when v(ckv)='vdd/2' fall=1 td=1.7050e-07
.meas tran v1f17  when v(xdut.v1)='vdd/2' fall=1 td=1.7050e-07
.meas tran v2r17  when v(xdut.v2)='vdd/2' rise=1 td=1.7050e-07
.meas tran pwr17  when v(pwm)='vdd/2' rise=1 td=1.7050e-07
.meas tran pwf17  when v(pwm)='vdd/2' fall=1 td=1.7050e-07

.control
set num_threads=1
.endc
.end
