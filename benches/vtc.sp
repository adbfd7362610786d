vtc bench: pulse width against the rail, divider and VTC core
* ============================================================================
* vtc.sp    VTC pulse width over 17 rail points
* ============================================================================
* One transient holds 18 conversions: a settling one at 1.55 V, then one at
* each rail point from 1.55 to 1.95 V in 25 mV steps. The rail moves 4 ns
* before each clock edge, through the compensated divider as in use.

.param vdd=1.8
.param trim_high={vdd}

* ---- supplies and references ---------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(0 1.55
+ 7.0000e-09 1.5500 7.1000e-09 1.5500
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

* ---- clock and static controls -------------------------------------------------
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VLO   lo     0  0
VHI   hi     0  {vdd}
RCAL  lo     cal  1k
RCALB hi     calb 1k
RT5   hi     trim5 1k
RT4   lo     trim4 1k
RT3   lo     trim3 1k
RT2   lo     trim2 1k
RT1   lo     trim1 1k
RT0   lo     trim0 1k

* ---- converter front end -----------------------------------------------------------
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider
XVTC  clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm ckv ckvb vdd 0 vtc_core

* ---- TDC launch latch and sample gate as the PWM load ---------------------------------
XLSET pwm ckv launch 0 0 vdd vdd launchb sky130_fd_sc_hd__a21oi_1
XLHLD ckvb launchb 0 0 vdd vdd launch sky130_fd_sc_hd__nor2_1
XSGT  launchb pwm 0 0 vdd vdd sample sky130_fd_sc_hd__nor2_1
XSRT  sample 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_2
CWPWM pwm 0 4f
CWLCH launch 0 10f

* ---- one starved inverter alone, same sizing and load ------------------------------
XONE  ckv v1one vns vdd 0 starved_fall
XONEL v1one 0 pwmone vdd 0 pulse_former
CWONE pwmone 0 4f

* ---- bypass replicas: share of the starving current at each low end -------------------
* Na2 at a 1.50 V rail (VNS 1.05 V) and Pb2 at 2.00 V (VPS 0.72 V), drains at
* mid-swing; sizes as in starved_fall and rise_path.
VDN   dn     0  {vdd/2}
VGN   gn     0  1.05
VIN2  dn     dn2 0
VIN1  dn     dn1 0
XRN2  dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XRN1A dn1 vdd rn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1B rn1 vdd rn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1C rn2 vdd rn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1D rn3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
VDP   dp     0  {vdd/2}
VGP   gp     0  0.72
VIP2  dp2    dp 0
VIP1  dp1    dp 0
XRP2A dp2 gp rp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP2B rp0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP1A dp1 0 rp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1B rp1 0 rp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1C rp2 0 rp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP1D rp3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 5p 181n
.save v(pwm) v(clk) v(v1one) v(ckv) i(vin1) i(vin2) i(vip1) i(vip2)

* ---- measures -----------------------------------------------------------------------
.meas tran i_starve_n find i(vin2) at=0.5n
.meas tran i_bypass_n find i(vin1) at=0.5n
.meas tran i_starve_p find i(vip2) at=0.5n
.meas tran i_bypass_p find i(vip1) at=0.5n
.meas tran clk1 when v(clk)='vdd/2' rise=1 td=1.0500e-08
.meas tran rise1 when v(pwm)='vdd/2' rise=1 td=1.1000e-08
.meas tran fall1 when v(pwm)='vdd/2' fall=1 td=1.1000e-08
.meas tran one1 when v(v1one)='vdd/2' fall=1 td=1.1000e-08
.meas tran clk2 when v(clk)='vdd/2' rise=1 td=2.0500e-08
.meas tran rise2 when v(pwm)='vdd/2' rise=1 td=2.1000e-08
.meas tran fall2 when v(pwm)='vdd/2' fall=1 td=2.1000e-08
.meas tran one2 when v(v1one)='vdd/2' fall=1 td=2.1000e-08
.meas tran clk3 when v(clk)='vdd/2' rise=1 td=3.0500e-08
.meas tran rise3 when v(pwm)='vdd/2' rise=1 td=3.1000e-08
.meas tran fall3 when v(pwm)='vdd/2' fall=1 td=3.1000e-08
.meas tran one3 when v(v1one)='vdd/2' fall=1 td=3.1000e-08
.meas tran clk4 when v(clk)='vdd/2' rise=1 td=4.0500e-08
.meas tran rise4 when v(pwm)='vdd/2' rise=1 td=4.1000e-08
.meas tran fall4 when v(pwm)='vdd/2' fall=1 td=4.1000e-08
.meas tran one4 when v(v1one)='vdd/2' fall=1 td=4.1000e-08
.meas tran clk5 when v(clk)='vdd/2' rise=1 td=5.0500e-08
.meas tran rise5 when v(pwm)='vdd/2' rise=1 td=5.1000e-08
.meas tran fall5 when v(pwm)='vdd/2' fall=1 td=5.1000e-08
.meas tran one5 when v(v1one)='vdd/2' fall=1 td=5.1000e-08
.meas tran clk6 when v(clk)='vdd/2' rise=1 td=6.0500e-08
.meas tran rise6 when v(pwm)='vdd/2' rise=1 td=6.1000e-08
.meas tran fall6 when v(pwm)='vdd/2' fall=1 td=6.1000e-08
.meas tran one6 when v(v1one)='vdd/2' fall=1 td=6.1000e-08
.meas tran clk7 when v(clk)='vdd/2' rise=1 td=7.0500e-08
.meas tran rise7 when v(pwm)='vdd/2' rise=1 td=7.1000e-08
.meas tran fall7 when v(pwm)='vdd/2' fall=1 td=7.1000e-08
.meas tran one7 when v(v1one)='vdd/2' fall=1 td=7.1000e-08
.meas tran clk8 when v(clk)='vdd/2' rise=1 td=8.0500e-08
.meas tran rise8 when v(pwm)='vdd/2' rise=1 td=8.1000e-08
.meas tran fall8 when v(pwm)='vdd/2' fall=1 td=8.1000e-08
.meas tran one8 when v(v1one)='vdd/2' fall=1 td=8.1000e-08
.meas tran clk9 when v(clk)='vdd/2' rise=1 td=9.0500e-08
.meas tran rise9 when v(pwm)='vdd/2' rise=1 td=9.1000e-08
.meas tran fall9 when v(pwm)='vdd/2' fall=1 td=9.1000e-08
.meas tran one9 when v(v1one)='vdd/2' fall=1 td=9.1000e-08
.meas tran clk10 when v(clk)='vdd/2' rise=1 td=1.0050e-07
.meas tran rise10 when v(pwm)='vdd/2' rise=1 td=1.0100e-07
.meas tran fall10 when v(pwm)='vdd/2' fall=1 td=1.0100e-07
.meas tran one10 when v(v1one)='vdd/2' fall=1 td=1.0100e-07
.meas tran clk11 when v(clk)='vdd/2' rise=1 td=1.1050e-07
.meas tran rise11 when v(pwm)='vdd/2' rise=1 td=1.1100e-07
.meas tran fall11 when v(pwm)='vdd/2' fall=1 td=1.1100e-07
.meas tran one11 when v(v1one)='vdd/2' fall=1 td=1.1100e-07
.meas tran clk12 when v(clk)='vdd/2' rise=1 td=1.2050e-07
.meas tran rise12 when v(pwm)='vdd/2' rise=1 td=1.2100e-07
.meas tran fall12 when v(pwm)='vdd/2' fall=1 td=1.2100e-07
.meas tran one12 when v(v1one)='vdd/2' fall=1 td=1.2100e-07
.meas tran clk13 when v(clk)='vdd/2' rise=1 td=1.3050e-07
.meas tran rise13 when v(pwm)='vdd/2' rise=1 td=1.3100e-07
.meas tran fall13 when v(pwm)='vdd/2' fall=1 td=1.3100e-07
.meas tran one13 when v(v1one)='vdd/2' fall=1 td=1.3100e-07
.meas tran clk14 when v(clk)='vdd/2' rise=1 td=1.4050e-07
.meas tran rise14 when v(pwm)='vdd/2' rise=1 td=1.4100e-07
.meas tran fall14 when v(pwm)='vdd/2' fall=1 td=1.4100e-07
.meas tran one14 when v(v1one)='vdd/2' fall=1 td=1.4100e-07
.meas tran clk15 when v(clk)='vdd/2' rise=1 td=1.5050e-07
.meas tran rise15 when v(pwm)='vdd/2' rise=1 td=1.5100e-07
.meas tran fall15 when v(pwm)='vdd/2' fall=1 td=1.5100e-07
.meas tran one15 when v(v1one)='vdd/2' fall=1 td=1.5100e-07
.meas tran clk16 when v(clk)='vdd/2' rise=1 td=1.6050e-07
.meas tran rise16 when v(pwm)='vdd/2' rise=1 td=1.6100e-07
.meas tran fall16 when v(pwm)='vdd/2' fall=1 td=1.6100e-07
.meas tran one16 when v(v1one)='vdd/2' fall=1 td=1.6100e-07
.meas tran clk17 when v(clk)='vdd/2' rise=1 td=1.7050e-07
.meas tran rise17 when v(pwm)='vdd/2' rise=1 td=1.7100e-07
.meas tran fall17 when v(pwm)='vdd/2' fall=1 td=1.7100e-07
.meas tran one17 when v(v1one)='vdd/2' fall=1 td=1.7100e-07
.end
