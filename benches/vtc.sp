vtc bench: pulse width against the rail, VTC core loaded by the TDC
* ============================================================================
* vtc.sp    VTC transfer over 17 rail points, tf, tr and TDC LSB
* ============================================================================
* One transient holds 20 conversions: a settling one at 1.55 V, one at each
* rail point from 1.55 to 1.95 V in 25 mV steps, then 1.50 V and 2.00 V for
* the pulse limits. The rail moves 4 ns before each clock edge, through the
* compensated divider as in use. TRIM is the logic's reset word, 48.

.param tap_vns = {45/50}
.param tap_vps = {18/50}

* ---- supplies and references ---------------------------------------------------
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
+ 1.6700e-07 1.9250 1.6710e-07 1.9500
+ 1.7700e-07 1.9500 1.7710e-07 1.5000
+ 1.8700e-07 1.5000 1.8710e-07 2.0000)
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

* ---- converter front end and TDC load --------------------------------------------
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider
XVTC  clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm v2d ckv ckvb vdd 0 vtc_core
* The TDC's launch, sample and clear gates load PWM, V2D, CKV and CKVB as in
* the converter. The launch gate starts eight line stages on VNB and VPB, each
* tap loaded as in the TDC, whose stage delay is the TDC LSB of the same run.
* The whole line with its flops made one run about 12 minutes long, too long
* for the mismatch samples.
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

XRS1  launch  rtap1 vnb ckv  vdd 0 tdc_stage_n
XRI1  rtap1 rinv1 vdd 0 tdc_tap_inv
XRL1  rtap1 vdd 0 tdc_d_load
XRS2  rtap1   rtap2 vpb ckvb vdd 0 tdc_stage_p
XRI2  rtap2 rinv2 vdd 0 tdc_tap_inv
XRL2  rtap2 vdd 0 tdc_d_load
XRS3  rtap2   rtap3 vnb ckv  vdd 0 tdc_stage_n
XRI3  rtap3 rinv3 vdd 0 tdc_tap_inv
XRL3  rtap3 vdd 0 tdc_d_load
XRS4  rtap3   rtap4 vpb ckvb vdd 0 tdc_stage_p
XRI4  rtap4 rinv4 vdd 0 tdc_tap_inv
XRL4  rtap4 vdd 0 tdc_d_load
XRS5  rtap4   rtap5 vnb ckv  vdd 0 tdc_stage_n
XRI5  rtap5 rinv5 vdd 0 tdc_tap_inv
XRL5  rtap5 vdd 0 tdc_d_load
XRS6  rtap5   rtap6 vpb ckvb vdd 0 tdc_stage_p
XRI6  rtap6 rinv6 vdd 0 tdc_tap_inv
XRL6  rtap6 vdd 0 tdc_d_load
XRS7  rtap6   rtap7 vnb ckv  vdd 0 tdc_stage_n
XRI7  rtap7 rinv7 vdd 0 tdc_tap_inv
XRL7  rtap7 vdd 0 tdc_d_load
XRS8  rtap7   rtap8 vpb ckvb vdd 0 tdc_stage_p
XRI8  rtap8 rinv8 vdd 0 tdc_tap_inv
XRL8  rtap8 vdd 0 tdc_d_load
XRS9  rtap8   rdum  vnb  ckv  vdd 0 tdc_stage_n

* Wire estimates of the line (cells/tdc_line.spice: 2 fF on a tap, 1 fF on a
* tap inverter's output) and the flop D pin that an odd tap's inverter drives.
* Without them the replica stages ran about 15 % faster than the line, and the
* gain ratio read high by as much against the tdc bench and the rail ramp.
CWRT1  rtap1 0 2f
CWRI1  rinv1 0 1f
XRD1   rinv1 vdd 0 tdc_d_load
CWRT2  rtap2 0 2f
CWRI2  rinv2 0 1f
CWRT3  rtap3 0 2f
CWRI3  rinv3 0 1f
XRD3   rinv3 vdd 0 tdc_d_load
CWRT4  rtap4 0 2f
CWRI4  rinv4 0 1f
CWRT5  rtap5 0 2f
CWRI5  rinv5 0 1f
XRD5   rinv5 vdd 0 tdc_d_load
CWRT6  rtap6 0 2f
CWRI6  rinv6 0 1f
CWRT7  rtap7 0 2f
CWRI7  rinv7 0 1f
XRD7   rinv7 vdd 0 tdc_d_load
CWRT8  rtap8 0 2f
CWRI8  rinv8 0 1f
CWRDUM rdum 0 2f

* ---- one starved inverter alone, same sizing and load ------------------------------
XONE  ckv v1one vns vdd 0 starved_fall
XONEL v1one 0 pwmone v2done vdd 0 pulse_former
CWONE pwmone 0 4f

* ---- bypass replicas: share of the starving current at each low end -------------------
* Na2 at a 1.50 V rail and Pb2 at 2.00 V, drains at mid-swing; sizes as in
* starved_fall and rise_path.
VDN   dn     0  {vdd/2}
VGN   gn     0  {tap_vns*1.50}
VIN2  dn     dn2 0
VIN1  dn     dn1 0
XRN2  dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1A dn1 vdd rn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1B rn1 vdd rn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1C rn2 vdd rn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1D rn3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
VDP   dp     0  {vdd/2}
VGP   gp     0  {tap_vps*2.00}
VIP2  dp2    dp 0
VIP1  dp1    dp 0
XRP2A dp2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2B dp2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1A dp1 0 rp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1B rp1 0 rp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1C rp2 0 rp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1D rp3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 10p 199.5n
.save v(ckv) v(pwm) v(v1one) i(vin1) i(vin2) i(vip1) i(vip2)
+     v(xvtc.v1) v(xvtc.v2)
.save v(rtap1) v(rtap2) v(rtap3) v(rtap4) v(rtap5) v(rtap6) v(rtap7) v(rtap8)

* ---- measures -----------------------------------------------------------------------
.meas tran i_starve_n find i(vin2) at=0.5n
.meas tran i_bypass_n find i(vin1) at=0.5n
.meas tran i_starve_p find i(vip2) at=0.5n
.meas tran i_bypass_p find i(vip1) at=0.5n
* conversion 1, rail 1.550 V
.meas tran ckv1  when v(ckv)='vdd/2' rise=1 td=1.0500e-08
.meas tran ckvf1 when v(ckv)='vdd/2' fall=1 td=1.0500e-08
.meas tran v1f1  when v(xvtc.v1)='vdd/2'  fall=1 td=1.0500e-08
.meas tran v2r1  when v(xvtc.v2)='vdd/2'  rise=1 td=1.0500e-08
.meas tran pwr1  when v(pwm)='vdd/2' rise=1 td=1.0500e-08
.meas tran pwf1  when v(pwm)='vdd/2' fall=1 td=1.0500e-08
.meas tran one1  when v(v1one)='vdd/2' fall=1 td=1.0500e-08
* conversion 2, rail 1.575 V
.meas tran ckv2  when v(ckv)='vdd/2' rise=1 td=2.0500e-08
.meas tran ckvf2 when v(ckv)='vdd/2' fall=1 td=2.0500e-08
.meas tran v1f2  when v(xvtc.v1)='vdd/2'  fall=1 td=2.0500e-08
.meas tran v2r2  when v(xvtc.v2)='vdd/2'  rise=1 td=2.0500e-08
.meas tran pwr2  when v(pwm)='vdd/2' rise=1 td=2.0500e-08
.meas tran pwf2  when v(pwm)='vdd/2' fall=1 td=2.0500e-08
.meas tran one2  when v(v1one)='vdd/2' fall=1 td=2.0500e-08
* conversion 3, rail 1.600 V
.meas tran ckv3  when v(ckv)='vdd/2' rise=1 td=3.0500e-08
.meas tran ckvf3 when v(ckv)='vdd/2' fall=1 td=3.0500e-08
.meas tran v1f3  when v(xvtc.v1)='vdd/2'  fall=1 td=3.0500e-08
.meas tran v2r3  when v(xvtc.v2)='vdd/2'  rise=1 td=3.0500e-08
.meas tran pwr3  when v(pwm)='vdd/2' rise=1 td=3.0500e-08
.meas tran pwf3  when v(pwm)='vdd/2' fall=1 td=3.0500e-08
.meas tran one3  when v(v1one)='vdd/2' fall=1 td=3.0500e-08
* conversion 4, rail 1.625 V
.meas tran ckv4  when v(ckv)='vdd/2' rise=1 td=4.0500e-08
.meas tran ckvf4 when v(ckv)='vdd/2' fall=1 td=4.0500e-08
.meas tran v1f4  when v(xvtc.v1)='vdd/2'  fall=1 td=4.0500e-08
.meas tran v2r4  when v(xvtc.v2)='vdd/2'  rise=1 td=4.0500e-08
.meas tran pwr4  when v(pwm)='vdd/2' rise=1 td=4.0500e-08
.meas tran pwf4  when v(pwm)='vdd/2' fall=1 td=4.0500e-08
.meas tran one4  when v(v1one)='vdd/2' fall=1 td=4.0500e-08
* conversion 5, rail 1.650 V
.meas tran ckv5  when v(ckv)='vdd/2' rise=1 td=5.0500e-08
.meas tran ckvf5 when v(ckv)='vdd/2' fall=1 td=5.0500e-08
.meas tran v1f5  when v(xvtc.v1)='vdd/2'  fall=1 td=5.0500e-08
.meas tran v2r5  when v(xvtc.v2)='vdd/2'  rise=1 td=5.0500e-08
.meas tran pwr5  when v(pwm)='vdd/2' rise=1 td=5.0500e-08
.meas tran pwf5  when v(pwm)='vdd/2' fall=1 td=5.0500e-08
.meas tran one5  when v(v1one)='vdd/2' fall=1 td=5.0500e-08
* conversion 6, rail 1.675 V
.meas tran ckv6  when v(ckv)='vdd/2' rise=1 td=6.0500e-08
.meas tran ckvf6 when v(ckv)='vdd/2' fall=1 td=6.0500e-08
.meas tran v1f6  when v(xvtc.v1)='vdd/2'  fall=1 td=6.0500e-08
.meas tran v2r6  when v(xvtc.v2)='vdd/2'  rise=1 td=6.0500e-08
.meas tran pwr6  when v(pwm)='vdd/2' rise=1 td=6.0500e-08
.meas tran pwf6  when v(pwm)='vdd/2' fall=1 td=6.0500e-08
.meas tran one6  when v(v1one)='vdd/2' fall=1 td=6.0500e-08
* conversion 7, rail 1.700 V
.meas tran ckv7  when v(ckv)='vdd/2' rise=1 td=7.0500e-08
.meas tran ckvf7 when v(ckv)='vdd/2' fall=1 td=7.0500e-08
.meas tran v1f7  when v(xvtc.v1)='vdd/2'  fall=1 td=7.0500e-08
.meas tran v2r7  when v(xvtc.v2)='vdd/2'  rise=1 td=7.0500e-08
.meas tran pwr7  when v(pwm)='vdd/2' rise=1 td=7.0500e-08
.meas tran pwf7  when v(pwm)='vdd/2' fall=1 td=7.0500e-08
.meas tran one7  when v(v1one)='vdd/2' fall=1 td=7.0500e-08
* conversion 8, rail 1.725 V
.meas tran ckv8  when v(ckv)='vdd/2' rise=1 td=8.0500e-08
.meas tran ckvf8 when v(ckv)='vdd/2' fall=1 td=8.0500e-08
.meas tran v1f8  when v(xvtc.v1)='vdd/2'  fall=1 td=8.0500e-08
.meas tran v2r8  when v(xvtc.v2)='vdd/2'  rise=1 td=8.0500e-08
.meas tran pwr8  when v(pwm)='vdd/2' rise=1 td=8.0500e-08
.meas tran pwf8  when v(pwm)='vdd/2' fall=1 td=8.0500e-08
.meas tran one8  when v(v1one)='vdd/2' fall=1 td=8.0500e-08
* conversion 9, rail 1.750 V
.meas tran ckv9  when v(ckv)='vdd/2' rise=1 td=9.0500e-08
.meas tran ckvf9 when v(ckv)='vdd/2' fall=1 td=9.0500e-08
.meas tran v1f9  when v(xvtc.v1)='vdd/2'  fall=1 td=9.0500e-08
.meas tran v2r9  when v(xvtc.v2)='vdd/2'  rise=1 td=9.0500e-08
.meas tran pwr9  when v(pwm)='vdd/2' rise=1 td=9.0500e-08
.meas tran pwf9  when v(pwm)='vdd/2' fall=1 td=9.0500e-08
.meas tran one9  when v(v1one)='vdd/2' fall=1 td=9.0500e-08
* conversion 10, rail 1.775 V
.meas tran ckv10  when v(ckv)='vdd/2' rise=1 td=1.0050e-07
.meas tran ckvf10 when v(ckv)='vdd/2' fall=1 td=1.0050e-07
.meas tran v1f10  when v(xvtc.v1)='vdd/2'  fall=1 td=1.0050e-07
.meas tran v2r10  when v(xvtc.v2)='vdd/2'  rise=1 td=1.0050e-07
.meas tran pwr10  when v(pwm)='vdd/2' rise=1 td=1.0050e-07
.meas tran pwf10  when v(pwm)='vdd/2' fall=1 td=1.0050e-07
.meas tran one10  when v(v1one)='vdd/2' fall=1 td=1.0050e-07
* conversion 11, rail 1.800 V
.meas tran ckv11  when v(ckv)='vdd/2' rise=1 td=1.1050e-07
.meas tran ckvf11 when v(ckv)='vdd/2' fall=1 td=1.1050e-07
.meas tran v1f11  when v(xvtc.v1)='vdd/2'  fall=1 td=1.1050e-07
.meas tran v2r11  when v(xvtc.v2)='vdd/2'  rise=1 td=1.1050e-07
.meas tran pwr11  when v(pwm)='vdd/2' rise=1 td=1.1050e-07
.meas tran pwf11  when v(pwm)='vdd/2' fall=1 td=1.1050e-07
.meas tran one11  when v(v1one)='vdd/2' fall=1 td=1.1050e-07
* conversion 12, rail 1.825 V
.meas tran ckv12  when v(ckv)='vdd/2' rise=1 td=1.2050e-07
.meas tran ckvf12 when v(ckv)='vdd/2' fall=1 td=1.2050e-07
.meas tran v1f12  when v(xvtc.v1)='vdd/2'  fall=1 td=1.2050e-07
.meas tran v2r12  when v(xvtc.v2)='vdd/2'  rise=1 td=1.2050e-07
.meas tran pwr12  when v(pwm)='vdd/2' rise=1 td=1.2050e-07
.meas tran pwf12  when v(pwm)='vdd/2' fall=1 td=1.2050e-07
.meas tran one12  when v(v1one)='vdd/2' fall=1 td=1.2050e-07
* conversion 13, rail 1.850 V
.meas tran ckv13  when v(ckv)='vdd/2' rise=1 td=1.3050e-07
.meas tran ckvf13 when v(ckv)='vdd/2' fall=1 td=1.3050e-07
.meas tran v1f13  when v(xvtc.v1)='vdd/2'  fall=1 td=1.3050e-07
.meas tran v2r13  when v(xvtc.v2)='vdd/2'  rise=1 td=1.3050e-07
.meas tran pwr13  when v(pwm)='vdd/2' rise=1 td=1.3050e-07
.meas tran pwf13  when v(pwm)='vdd/2' fall=1 td=1.3050e-07
.meas tran one13  when v(v1one)='vdd/2' fall=1 td=1.3050e-07
* conversion 14, rail 1.875 V
.meas tran ckv14  when v(ckv)='vdd/2' rise=1 td=1.4050e-07
.meas tran ckvf14 when v(ckv)='vdd/2' fall=1 td=1.4050e-07
.meas tran v1f14  when v(xvtc.v1)='vdd/2'  fall=1 td=1.4050e-07
.meas tran v2r14  when v(xvtc.v2)='vdd/2'  rise=1 td=1.4050e-07
.meas tran pwr14  when v(pwm)='vdd/2' rise=1 td=1.4050e-07
.meas tran pwf14  when v(pwm)='vdd/2' fall=1 td=1.4050e-07
.meas tran one14  when v(v1one)='vdd/2' fall=1 td=1.4050e-07
* conversion 15, rail 1.900 V
.meas tran ckv15  when v(ckv)='vdd/2' rise=1 td=1.5050e-07
.meas tran ckvf15 when v(ckv)='vdd/2' fall=1 td=1.5050e-07
.meas tran v1f15  when v(xvtc.v1)='vdd/2'  fall=1 td=1.5050e-07
.meas tran v2r15  when v(xvtc.v2)='vdd/2'  rise=1 td=1.5050e-07
.meas tran pwr15  when v(pwm)='vdd/2' rise=1 td=1.5050e-07
.meas tran pwf15  when v(pwm)='vdd/2' fall=1 td=1.5050e-07
.meas tran one15  when v(v1one)='vdd/2' fall=1 td=1.5050e-07
* conversion 16, rail 1.925 V
.meas tran ckv16  when v(ckv)='vdd/2' rise=1 td=1.6050e-07
.meas tran ckvf16 when v(ckv)='vdd/2' fall=1 td=1.6050e-07
.meas tran v1f16  when v(xvtc.v1)='vdd/2'  fall=1 td=1.6050e-07
.meas tran v2r16  when v(xvtc.v2)='vdd/2'  rise=1 td=1.6050e-07
.meas tran pwr16  when v(pwm)='vdd/2' rise=1 td=1.6050e-07
.meas tran pwf16  when v(pwm)='vdd/2' fall=1 td=1.6050e-07
.meas tran one16  when v(v1one)='vdd/2' fall=1 td=1.6050e-07
* conversion 17, rail 1.950 V
.meas tran ckv17  when v(ckv)='vdd/2' rise=1 td=1.7050e-07
.meas tran ckvf17 when v(ckv)='vdd/2' fall=1 td=1.7050e-07
.meas tran v1f17  when v(xvtc.v1)='vdd/2'  fall=1 td=1.7050e-07
.meas tran v2r17  when v(xvtc.v2)='vdd/2'  rise=1 td=1.7050e-07
.meas tran pwr17  when v(pwm)='vdd/2' rise=1 td=1.7050e-07
.meas tran pwf17  when v(pwm)='vdd/2' fall=1 td=1.7050e-07
.meas tran one17  when v(v1one)='vdd/2' fall=1 td=1.7050e-07
* conversion 18, rail 1.500 V
.meas tran ckv18  when v(ckv)='vdd/2' rise=1 td=1.8050e-07
.meas tran ckvf18 when v(ckv)='vdd/2' fall=1 td=1.8050e-07
.meas tran v1f18  when v(xvtc.v1)='vdd/2'  fall=1 td=1.8050e-07
.meas tran v2r18  when v(xvtc.v2)='vdd/2'  rise=1 td=1.8050e-07
.meas tran pwr18  when v(pwm)='vdd/2' rise=1 td=1.8050e-07
.meas tran pwf18  when v(pwm)='vdd/2' fall=1 td=1.8050e-07
.meas tran one18  when v(v1one)='vdd/2' fall=1 td=1.8050e-07
* conversion 19, rail 2.000 V
.meas tran ckv19  when v(ckv)='vdd/2' rise=1 td=1.9050e-07
.meas tran ckvf19 when v(ckv)='vdd/2' fall=1 td=1.9050e-07
.meas tran v1f19  when v(xvtc.v1)='vdd/2'  fall=1 td=1.9050e-07
.meas tran v2r19  when v(xvtc.v2)='vdd/2'  rise=1 td=1.9050e-07
.meas tran pwr19  when v(pwm)='vdd/2' rise=1 td=1.9050e-07
.meas tran pwf19  when v(pwm)='vdd/2' fall=1 td=1.9050e-07
.meas tran one19  when v(v1one)='vdd/2' fall=1 td=1.9050e-07
* tap arrivals of the edge launched at 1.95 V
.meas tran tap1 when v(rtap1)='vdd/2' fall=1 td=1.7050e-07
.meas tran tap2 when v(rtap2)='vdd/2' rise=1 td=1.7050e-07
.meas tran tap3 when v(rtap3)='vdd/2' fall=1 td=1.7050e-07
.meas tran tap4 when v(rtap4)='vdd/2' rise=1 td=1.7050e-07
.meas tran tap5 when v(rtap5)='vdd/2' fall=1 td=1.7050e-07
.meas tran tap6 when v(rtap6)='vdd/2' rise=1 td=1.7050e-07
.meas tran tap7 when v(rtap7)='vdd/2' fall=1 td=1.7050e-07
.meas tran tap8 when v(rtap8)='vdd/2' rise=1 td=1.7050e-07

.control
set num_threads=1
.endc
.end
