divider step bench: tap settling after a change of CAL
* ============================================================================
* divider_step.sp    VNS and VPS after CAL changes, rail at 1.50 and 2.00 V
* ============================================================================
* CAL changes 0.5 ns after a clock edge, as from the logic's register, four
* times: up and down with the rail at 1.50 V, then up and down at 2.00 V.
* Each tap is read 0.2 ns before each of the next 30 clock edges. The VTC
* core runs from the same clock, so the taps carry its kick.

VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  PWL(0 1.50 6.25e-07 1.50 6.26e-07 2.00)
RSNS  vsns0  vsense 1

* ---- clock, CAL and the reset trim word -------------------------------------------
VCLK  clk0   0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clk0   clk 50
VCAL  cal0   0  PWL(0 0 1.1500e-08 0 1.1600e-08 {vdd} 3.1150e-07 {vdd} 3.1160e-07 0
+                   6.5150e-07 0 6.5160e-07 {vdd} 9.5150e-07 {vdd} 9.5160e-07 0)
RCAL  cal0   cal  1k
VLO   lo     0  0
VHI   hi     0  {vdd}
RT5   hi     trim5 1k
RT4   lo     trim4 1k
RT3   lo     trim3 1k
RT2   hi     trim2 1k
RT1   hi     trim1 1k
RT0   lo     trim0 1k

* CALB comes from the converter top's own inverter
XPCAL calb   cal  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCAL calb   cal  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- divider and its load ------------------------------------------------------------
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider
XVTC  clk trim5 trim4 trim3 trim2 trim1 trim0 vns vps vnb vpb pwm v2d ckv ckvb vdd 0 vtc_core

* TDC input and bias loads: latch and sample gate on PWM, inverter on V2D,
* about 0.6 pF of line gates on each bias, line resets on CKV and CKVB.
XLSET pwm ckv launch 0 0 vdd vdd launchb sky130_fd_sc_hd__a21oi_1
XLHLD ckvb launchb 0 0 vdd vdd launch sky130_fd_sc_hd__nor2_1
XSGT  launchb pwm 0 0 vdd vdd sample sky130_fd_sc_hd__nor2_1
XV2L  v2d 0 0 vdd vdd v2db sky130_fd_sc_hd__inv_1
CLNB  vnb  0 0.6p
CLPB  vpb  0 0.6p
CLCK  ckv  0 120f
CLCKB ckvb 0 100f

* Trapezoidal integration stops at 126 ns at ss_cold with CAL high (time
* step too small), so this bench integrates with gear. With the extracted
* core gear alone stops at the same clock fall at every corner, on the
* branch of the source that drives CAL. The finer charge tolerance lets it
* through, more iterations a time point alone do not.
.option method=gear itl4=100 chgtol=1e-16 abstol=1e-11
.tran 20p 1.252u
.save v(vns) v(vps)

* ---- measures -----------------------------------------------------------------------
.meas tran vns_1_1 find v(vns) at=2.0800e-08
.meas tran vps_1_1 find v(vps) at=2.0800e-08
.meas tran vns_1_2 find v(vns) at=3.0800e-08
.meas tran vps_1_2 find v(vps) at=3.0800e-08
.meas tran vns_1_3 find v(vns) at=4.0800e-08
.meas tran vps_1_3 find v(vps) at=4.0800e-08
.meas tran vns_1_4 find v(vns) at=5.0800e-08
.meas tran vps_1_4 find v(vps) at=5.0800e-08
.meas tran vns_1_5 find v(vns) at=6.0800e-08
.meas tran vps_1_5 find v(vps) at=6.0800e-08
.meas tran vns_1_6 find v(vns) at=7.0800e-08
.meas tran vps_1_6 find v(vps) at=7.0800e-08
.meas tran vns_1_7 find v(vns) at=8.0800e-08
.meas tran vps_1_7 find v(vps) at=8.0800e-08
.meas tran vns_1_8 find v(vns) at=9.0800e-08
.meas tran vps_1_8 find v(vps) at=9.0800e-08
.meas tran vns_1_9 find v(vns) at=1.0080e-07
.meas tran vps_1_9 find v(vps) at=1.0080e-07
.meas tran vns_1_10 find v(vns) at=1.1080e-07
.meas tran vps_1_10 find v(vps) at=1.1080e-07
.meas tran vns_1_11 find v(vns) at=1.2080e-07
.meas tran vps_1_11 find v(vps) at=1.2080e-07
.meas tran vns_1_12 find v(vns) at=1.3080e-07
.meas tran vps_1_12 find v(vps) at=1.3080e-07
.meas tran vns_1_13 find v(vns) at=1.4080e-07
.meas tran vps_1_13 find v(vps) at=1.4080e-07
.meas tran vns_1_14 find v(vns) at=1.5080e-07
.meas tran vps_1_14 find v(vps) at=1.5080e-07
.meas tran vns_1_15 find v(vns) at=1.6080e-07
.meas tran vps_1_15 find v(vps) at=1.6080e-07
.meas tran vns_1_16 find v(vns) at=1.7080e-07
.meas tran vps_1_16 find v(vps) at=1.7080e-07
.meas tran vns_1_17 find v(vns) at=1.8080e-07
.meas tran vps_1_17 find v(vps) at=1.8080e-07
.meas tran vns_1_18 find v(vns) at=1.9080e-07
.meas tran vps_1_18 find v(vps) at=1.9080e-07
.meas tran vns_1_19 find v(vns) at=2.0080e-07
.meas tran vps_1_19 find v(vps) at=2.0080e-07
.meas tran vns_1_20 find v(vns) at=2.1080e-07
.meas tran vps_1_20 find v(vps) at=2.1080e-07
.meas tran vns_1_21 find v(vns) at=2.2080e-07
.meas tran vps_1_21 find v(vps) at=2.2080e-07
.meas tran vns_1_22 find v(vns) at=2.3080e-07
.meas tran vps_1_22 find v(vps) at=2.3080e-07
.meas tran vns_1_23 find v(vns) at=2.4080e-07
.meas tran vps_1_23 find v(vps) at=2.4080e-07
.meas tran vns_1_24 find v(vns) at=2.5080e-07
.meas tran vps_1_24 find v(vps) at=2.5080e-07
.meas tran vns_1_25 find v(vns) at=2.6080e-07
.meas tran vps_1_25 find v(vps) at=2.6080e-07
.meas tran vns_1_26 find v(vns) at=2.7080e-07
.meas tran vps_1_26 find v(vps) at=2.7080e-07
.meas tran vns_1_27 find v(vns) at=2.8080e-07
.meas tran vps_1_27 find v(vps) at=2.8080e-07
.meas tran vns_1_28 find v(vns) at=2.9080e-07
.meas tran vps_1_28 find v(vps) at=2.9080e-07
.meas tran vns_1_29 find v(vns) at=3.0080e-07
.meas tran vps_1_29 find v(vps) at=3.0080e-07
.meas tran vns_1_30 find v(vns) at=3.1080e-07
.meas tran vps_1_30 find v(vps) at=3.1080e-07
.meas tran vns_2_1 find v(vns) at=3.2080e-07
.meas tran vps_2_1 find v(vps) at=3.2080e-07
.meas tran vns_2_2 find v(vns) at=3.3080e-07
.meas tran vps_2_2 find v(vps) at=3.3080e-07
.meas tran vns_2_3 find v(vns) at=3.4080e-07
.meas tran vps_2_3 find v(vps) at=3.4080e-07
.meas tran vns_2_4 find v(vns) at=3.5080e-07
.meas tran vps_2_4 find v(vps) at=3.5080e-07
.meas tran vns_2_5 find v(vns) at=3.6080e-07
.meas tran vps_2_5 find v(vps) at=3.6080e-07
.meas tran vns_2_6 find v(vns) at=3.7080e-07
.meas tran vps_2_6 find v(vps) at=3.7080e-07
.meas tran vns_2_7 find v(vns) at=3.8080e-07
.meas tran vps_2_7 find v(vps) at=3.8080e-07
.meas tran vns_2_8 find v(vns) at=3.9080e-07
.meas tran vps_2_8 find v(vps) at=3.9080e-07
.meas tran vns_2_9 find v(vns) at=4.0080e-07
.meas tran vps_2_9 find v(vps) at=4.0080e-07
.meas tran vns_2_10 find v(vns) at=4.1080e-07
.meas tran vps_2_10 find v(vps) at=4.1080e-07
.meas tran vns_2_11 find v(vns) at=4.2080e-07
.meas tran vps_2_11 find v(vps) at=4.2080e-07
.meas tran vns_2_12 find v(vns) at=4.3080e-07
.meas tran vps_2_12 find v(vps) at=4.3080e-07
.meas tran vns_2_13 find v(vns) at=4.4080e-07
.meas tran vps_2_13 find v(vps) at=4.4080e-07
.meas tran vns_2_14 find v(vns) at=4.5080e-07
.meas tran vps_2_14 find v(vps) at=4.5080e-07
.meas tran vns_2_15 find v(vns) at=4.6080e-07
.meas tran vps_2_15 find v(vps) at=4.6080e-07
.meas tran vns_2_16 find v(vns) at=4.7080e-07
.meas tran vps_2_16 find v(vps) at=4.7080e-07
.meas tran vns_2_17 find v(vns) at=4.8080e-07
.meas tran vps_2_17 find v(vps) at=4.8080e-07
.meas tran vns_2_18 find v(vns) at=4.9080e-07
.meas tran vps_2_18 find v(vps) at=4.9080e-07
.meas tran vns_2_19 find v(vns) at=5.0080e-07
.meas tran vps_2_19 find v(vps) at=5.0080e-07
.meas tran vns_2_20 find v(vns) at=5.1080e-07
.meas tran vps_2_20 find v(vps) at=5.1080e-07
.meas tran vns_2_21 find v(vns) at=5.2080e-07
.meas tran vps_2_21 find v(vps) at=5.2080e-07
.meas tran vns_2_22 find v(vns) at=5.3080e-07
.meas tran vps_2_22 find v(vps) at=5.3080e-07
.meas tran vns_2_23 find v(vns) at=5.4080e-07
.meas tran vps_2_23 find v(vps) at=5.4080e-07
.meas tran vns_2_24 find v(vns) at=5.5080e-07
.meas tran vps_2_24 find v(vps) at=5.5080e-07
.meas tran vns_2_25 find v(vns) at=5.6080e-07
.meas tran vps_2_25 find v(vps) at=5.6080e-07
.meas tran vns_2_26 find v(vns) at=5.7080e-07
.meas tran vps_2_26 find v(vps) at=5.7080e-07
.meas tran vns_2_27 find v(vns) at=5.8080e-07
.meas tran vps_2_27 find v(vps) at=5.8080e-07
.meas tran vns_2_28 find v(vns) at=5.9080e-07
.meas tran vps_2_28 find v(vps) at=5.9080e-07
.meas tran vns_2_29 find v(vns) at=6.0080e-07
.meas tran vps_2_29 find v(vps) at=6.0080e-07
.meas tran vns_2_30 find v(vns) at=6.1080e-07
.meas tran vps_2_30 find v(vps) at=6.1080e-07
.meas tran vns_3_1 find v(vns) at=6.6080e-07
.meas tran vps_3_1 find v(vps) at=6.6080e-07
.meas tran vns_3_2 find v(vns) at=6.7080e-07
.meas tran vps_3_2 find v(vps) at=6.7080e-07
.meas tran vns_3_3 find v(vns) at=6.8080e-07
.meas tran vps_3_3 find v(vps) at=6.8080e-07
.meas tran vns_3_4 find v(vns) at=6.9080e-07
.meas tran vps_3_4 find v(vps) at=6.9080e-07
.meas tran vns_3_5 find v(vns) at=7.0080e-07
.meas tran vps_3_5 find v(vps) at=7.0080e-07
.meas tran vns_3_6 find v(vns) at=7.1080e-07
.meas tran vps_3_6 find v(vps) at=7.1080e-07
.meas tran vns_3_7 find v(vns) at=7.2080e-07
.meas tran vps_3_7 find v(vps) at=7.2080e-07
.meas tran vns_3_8 find v(vns) at=7.3080e-07
.meas tran vps_3_8 find v(vps) at=7.3080e-07
.meas tran vns_3_9 find v(vns) at=7.4080e-07
.meas tran vps_3_9 find v(vps) at=7.4080e-07
.meas tran vns_3_10 find v(vns) at=7.5080e-07
.meas tran vps_3_10 find v(vps) at=7.5080e-07
.meas tran vns_3_11 find v(vns) at=7.6080e-07
.meas tran vps_3_11 find v(vps) at=7.6080e-07
.meas tran vns_3_12 find v(vns) at=7.7080e-07
.meas tran vps_3_12 find v(vps) at=7.7080e-07
.meas tran vns_3_13 find v(vns) at=7.8080e-07
.meas tran vps_3_13 find v(vps) at=7.8080e-07
.meas tran vns_3_14 find v(vns) at=7.9080e-07
.meas tran vps_3_14 find v(vps) at=7.9080e-07
.meas tran vns_3_15 find v(vns) at=8.0080e-07
.meas tran vps_3_15 find v(vps) at=8.0080e-07
.meas tran vns_3_16 find v(vns) at=8.1080e-07
.meas tran vps_3_16 find v(vps) at=8.1080e-07
.meas tran vns_3_17 find v(vns) at=8.2080e-07
.meas tran vps_3_17 find v(vps) at=8.2080e-07
.meas tran vns_3_18 find v(vns) at=8.3080e-07
.meas tran vps_3_18 find v(vps) at=8.3080e-07
.meas tran vns_3_19 find v(vns) at=8.4080e-07
.meas tran vps_3_19 find v(vps) at=8.4080e-07
.meas tran vns_3_20 find v(vns) at=8.5080e-07
.meas tran vps_3_20 find v(vps) at=8.5080e-07
.meas tran vns_3_21 find v(vns) at=8.6080e-07
.meas tran vps_3_21 find v(vps) at=8.6080e-07
.meas tran vns_3_22 find v(vns) at=8.7080e-07
.meas tran vps_3_22 find v(vps) at=8.7080e-07
.meas tran vns_3_23 find v(vns) at=8.8080e-07
.meas tran vps_3_23 find v(vps) at=8.8080e-07
.meas tran vns_3_24 find v(vns) at=8.9080e-07
.meas tran vps_3_24 find v(vps) at=8.9080e-07
.meas tran vns_3_25 find v(vns) at=9.0080e-07
.meas tran vps_3_25 find v(vps) at=9.0080e-07
.meas tran vns_3_26 find v(vns) at=9.1080e-07
.meas tran vps_3_26 find v(vps) at=9.1080e-07
.meas tran vns_3_27 find v(vns) at=9.2080e-07
.meas tran vps_3_27 find v(vps) at=9.2080e-07
.meas tran vns_3_28 find v(vns) at=9.3080e-07
.meas tran vps_3_28 find v(vps) at=9.3080e-07
.meas tran vns_3_29 find v(vns) at=9.4080e-07
.meas tran vps_3_29 find v(vps) at=9.4080e-07
.meas tran vns_3_30 find v(vns) at=9.5080e-07
.meas tran vps_3_30 find v(vps) at=9.5080e-07
.meas tran vns_4_1 find v(vns) at=9.6080e-07
.meas tran vps_4_1 find v(vps) at=9.6080e-07
.meas tran vns_4_2 find v(vns) at=9.7080e-07
.meas tran vps_4_2 find v(vps) at=9.7080e-07
.meas tran vns_4_3 find v(vns) at=9.8080e-07
.meas tran vps_4_3 find v(vps) at=9.8080e-07
.meas tran vns_4_4 find v(vns) at=9.9080e-07
.meas tran vps_4_4 find v(vps) at=9.9080e-07
.meas tran vns_4_5 find v(vns) at=1.0008e-06
.meas tran vps_4_5 find v(vps) at=1.0008e-06
.meas tran vns_4_6 find v(vns) at=1.0108e-06
.meas tran vps_4_6 find v(vps) at=1.0108e-06
.meas tran vns_4_7 find v(vns) at=1.0208e-06
.meas tran vps_4_7 find v(vps) at=1.0208e-06
.meas tran vns_4_8 find v(vns) at=1.0308e-06
.meas tran vps_4_8 find v(vps) at=1.0308e-06
.meas tran vns_4_9 find v(vns) at=1.0408e-06
.meas tran vps_4_9 find v(vps) at=1.0408e-06
.meas tran vns_4_10 find v(vns) at=1.0508e-06
.meas tran vps_4_10 find v(vps) at=1.0508e-06
.meas tran vns_4_11 find v(vns) at=1.0608e-06
.meas tran vps_4_11 find v(vps) at=1.0608e-06
.meas tran vns_4_12 find v(vns) at=1.0708e-06
.meas tran vps_4_12 find v(vps) at=1.0708e-06
.meas tran vns_4_13 find v(vns) at=1.0808e-06
.meas tran vps_4_13 find v(vps) at=1.0808e-06
.meas tran vns_4_14 find v(vns) at=1.0908e-06
.meas tran vps_4_14 find v(vps) at=1.0908e-06
.meas tran vns_4_15 find v(vns) at=1.1008e-06
.meas tran vps_4_15 find v(vps) at=1.1008e-06
.meas tran vns_4_16 find v(vns) at=1.1108e-06
.meas tran vps_4_16 find v(vps) at=1.1108e-06
.meas tran vns_4_17 find v(vns) at=1.1208e-06
.meas tran vps_4_17 find v(vps) at=1.1208e-06
.meas tran vns_4_18 find v(vns) at=1.1308e-06
.meas tran vps_4_18 find v(vps) at=1.1308e-06
.meas tran vns_4_19 find v(vns) at=1.1408e-06
.meas tran vps_4_19 find v(vps) at=1.1408e-06
.meas tran vns_4_20 find v(vns) at=1.1508e-06
.meas tran vps_4_20 find v(vps) at=1.1508e-06
.meas tran vns_4_21 find v(vns) at=1.1608e-06
.meas tran vps_4_21 find v(vps) at=1.1608e-06
.meas tran vns_4_22 find v(vns) at=1.1708e-06
.meas tran vps_4_22 find v(vps) at=1.1708e-06
.meas tran vns_4_23 find v(vns) at=1.1808e-06
.meas tran vps_4_23 find v(vps) at=1.1808e-06
.meas tran vns_4_24 find v(vns) at=1.1908e-06
.meas tran vps_4_24 find v(vps) at=1.1908e-06
.meas tran vns_4_25 find v(vns) at=1.2008e-06
.meas tran vps_4_25 find v(vps) at=1.2008e-06
.meas tran vns_4_26 find v(vns) at=1.2108e-06
.meas tran vps_4_26 find v(vps) at=1.2108e-06
.meas tran vns_4_27 find v(vns) at=1.2208e-06
.meas tran vps_4_27 find v(vps) at=1.2208e-06
.meas tran vns_4_28 find v(vns) at=1.2308e-06
.meas tran vps_4_28 find v(vps) at=1.2308e-06
.meas tran vns_4_29 find v(vns) at=1.2408e-06
.meas tran vps_4_29 find v(vps) at=1.2408e-06
.meas tran vns_4_30 find v(vns) at=1.2508e-06
.meas tran vps_4_30 find v(vps) at=1.2508e-06

.control
set num_threads=1
.endc
.end
