tdc bench: timeout, launched, short and unlaunched conversions
* ============================================================================
* tdc.sp    delay-line TDC, four conversions
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tdc.spice

.csparam vsup  = {vdd}
.csparam vhalf = {vdd/2}

* ---- supplies and bias -----------------------------------------------------

VDD   vdd     0 {vdd}
VTDC  vdd_tdc 0 {vdd}

* VNB and VPB from the converter's own divider, VREF at 1.75 V
VREFS vref_src 0 1.75
RREF  vref_src vref 100
VSNS  vsns_src 0 1.75
RSNS  vsns_src vsense 1
RCAL  0 cal 1k
RCALB vdd calb 1k
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider

* ---- conversion clock ------------------------------------------------------

* CKV is high for 7.5 ns of each 10 ns period, as from the VTC core.
VCK   ck_src 0 pulse(0 {vdd} 0.2n 50p 50p 7.45n 10n)
RCK   ck_src ck_in 50
XCKV  ck_in 0 0 vdd vdd ckv  sky130_fd_sc_hd__buf_4
XCKVB ck_in 0 0 vdd vdd ckvb sky130_fd_sc_hd__inv_4

* ---- pulse former outputs --------------------------------------------------

* The sources are rewritten for each conversion. Both go through the same
* buffer so that equal source times give equal edges at the TDC.
VPWM  pwm_src 0 pwl(0 0 1.4n 0 1.45n {vdd} 7.75n {vdd} 7.8n 0)
RPWM  pwm_src pwm_in 50
XPWM  pwm_in 0 0 vdd vdd pwm sky130_fd_sc_hd__buf_2
VV2D  v2d_src 0 pwl(0 0 1n 0)
RV2D  v2d_src v2d_in 50
XV2D  v2d_in 0 0 vdd vdd v2d sky130_fd_sc_hd__buf_2

* ---- device under test -----------------------------------------------------

XDUT  pwm v2d ckv ckvb vnb vpb
+     t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+     t16 t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1
+     vdd_tdc 0 tdc

* ---- thermometer loads -----------------------------------------------------

* Code register input of the logic with 50 um of route
CLT1   t1   0 12f
CLT2   t2   0 12f
CLT3   t3   0 12f
CLT4   t4   0 12f
CLT5   t5   0 12f
CLT6   t6   0 12f
CLT7   t7   0 12f
CLT8   t8   0 12f
CLT9   t9   0 12f
CLT10  t10  0 12f
CLT11  t11  0 12f
CLT12  t12  0 12f
CLT13  t13  0 12f
CLT14  t14  0 12f
CLT15  t15  0 12f
CLT16  t16  0 12f
CLT17  t17  0 12f
CLT18  t18  0 12f
CLT19  t19  0 12f
CLT20  t20  0 12f
CLT21  t21  0 12f
CLT22  t22  0 12f
CLT23  t23  0 12f
CLT24  t24  0 12f
CLT25  t25  0 12f
CLT26  t26  0 12f
CLT27  t27  0 12f
CLT28  t28  0 12f
CLT29  t29  0 12f
CLT30  t30  0 12f
CLT31  t31  0 12f
CLT32  t32  0 12f

* ---- start state -----------------------------------------------------------

* Latches start cleared. The flops start in a word of alternating ones, so
* every conversion must flip half of them to read all zeros or all ones.
.ic v(xdut.xline.doneb)={vdd} v(xdut.xline.sample)=0 v(xdut.xline.launchb)={vdd} v(xdut.xline.launch)=0
.ic v(xdut.xline.clrb)={vdd} v(xdut.xline.clr)=0
.ic v(xdut.xf1.a_891_413#)={vdd} v(xdut.xf1.a_1059_315#)=0
.ic v(xdut.xf2.a_891_413#)=0 v(xdut.xf2.a_1059_315#)={vdd}
.ic v(xdut.xf3.a_891_413#)={vdd} v(xdut.xf3.a_1059_315#)=0
.ic v(xdut.xf4.a_891_413#)=0 v(xdut.xf4.a_1059_315#)={vdd}
.ic v(xdut.xf5.a_891_413#)={vdd} v(xdut.xf5.a_1059_315#)=0
.ic v(xdut.xf6.a_891_413#)=0 v(xdut.xf6.a_1059_315#)={vdd}
.ic v(xdut.xf7.a_891_413#)={vdd} v(xdut.xf7.a_1059_315#)=0
.ic v(xdut.xf8.a_891_413#)=0 v(xdut.xf8.a_1059_315#)={vdd}
.ic v(xdut.xf9.a_891_413#)={vdd} v(xdut.xf9.a_1059_315#)=0
.ic v(xdut.xf10.a_891_413#)=0 v(xdut.xf10.a_1059_315#)={vdd}
.ic v(xdut.xf11.a_891_413#)={vdd} v(xdut.xf11.a_1059_315#)=0
.ic v(xdut.xf12.a_891_413#)=0 v(xdut.xf12.a_1059_315#)={vdd}
.ic v(xdut.xf13.a_891_413#)={vdd} v(xdut.xf13.a_1059_315#)=0
.ic v(xdut.xf14.a_891_413#)=0 v(xdut.xf14.a_1059_315#)={vdd}
.ic v(xdut.xf15.a_891_413#)={vdd} v(xdut.xf15.a_1059_315#)=0
.ic v(xdut.xf16.a_891_413#)=0 v(xdut.xf16.a_1059_315#)={vdd}
.ic v(xdut.xf17.a_891_413#)={vdd} v(xdut.xf17.a_1059_315#)=0
.ic v(xdut.xf18.a_891_413#)=0 v(xdut.xf18.a_1059_315#)={vdd}
.ic v(xdut.xf19.a_891_413#)={vdd} v(xdut.xf19.a_1059_315#)=0
.ic v(xdut.xf20.a_891_413#)=0 v(xdut.xf20.a_1059_315#)={vdd}
.ic v(xdut.xf21.a_891_413#)={vdd} v(xdut.xf21.a_1059_315#)=0
.ic v(xdut.xf22.a_891_413#)=0 v(xdut.xf22.a_1059_315#)={vdd}
.ic v(xdut.xf23.a_891_413#)={vdd} v(xdut.xf23.a_1059_315#)=0
.ic v(xdut.xf24.a_891_413#)=0 v(xdut.xf24.a_1059_315#)={vdd}
.ic v(xdut.xf25.a_891_413#)={vdd} v(xdut.xf25.a_1059_315#)=0
.ic v(xdut.xf26.a_891_413#)=0 v(xdut.xf26.a_1059_315#)={vdd}
.ic v(xdut.xf27.a_891_413#)={vdd} v(xdut.xf27.a_1059_315#)=0
.ic v(xdut.xf28.a_891_413#)=0 v(xdut.xf28.a_1059_315#)={vdd}
.ic v(xdut.xf29.a_891_413#)={vdd} v(xdut.xf29.a_1059_315#)=0
.ic v(xdut.xf30.a_891_413#)=0 v(xdut.xf30.a_1059_315#)={vdd}
.ic v(xdut.xf31.a_891_413#)={vdd} v(xdut.xf31.a_1059_315#)=0
.ic v(xdut.xf32.a_891_413#)=0 v(xdut.xf32.a_1059_315#)={vdd}

* ---- analysis --------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale

* ---- timeout: the pulse outlasts the line ----------------------------------
* PWM rises 1.2 ns after CKV and stays high until CKV falls, V2D stays low.
tran 2p 10n 0 10p

foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  meas tran tap$k when v(xdut.xline.tap$k)=vhalf fall=1
  meas tran clear$k when v(xdut.xline.tap$k)=vhalf rise=1
  meas tran dpin$k when v(xdut.d$k)=vhalf rise=1
end
foreach k 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32
  meas tran tap$k when v(xdut.tap$k)=vhalf rise=1
  meas tran clear$k when v(xdut.tap$k)=vhalf fall=1
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran full$k find v(t$k) at=7.5n
end

* master latch output and inner clock of each flop
meas tran data1 when v(xdut.xf1.a_634_159#)=vhalf rise=1
meas tran clock1 when v(xdut.xf1.a_27_47#)=vhalf fall=1
meas tran data2 when v(xdut.xf2.a_634_159#)=vhalf rise=1
meas tran clock2 when v(xdut.xf2.a_27_47#)=vhalf fall=1
meas tran data3 when v(xdut.xf3.a_634_159#)=vhalf rise=1
meas tran clock3 when v(xdut.xf3.a_27_47#)=vhalf fall=1
meas tran data4 when v(xdut.xf4.a_634_159#)=vhalf rise=1
meas tran clock4 when v(xdut.xf4.a_27_47#)=vhalf fall=1
meas tran data5 when v(xdut.xf5.a_634_159#)=vhalf rise=1
meas tran clock5 when v(xdut.xf5.a_27_47#)=vhalf fall=1
meas tran data6 when v(xdut.xf6.a_634_159#)=vhalf rise=1
meas tran clock6 when v(xdut.xf6.a_27_47#)=vhalf fall=1
meas tran data7 when v(xdut.xf7.a_634_159#)=vhalf rise=1
meas tran clock7 when v(xdut.xf7.a_27_47#)=vhalf fall=1
meas tran data8 when v(xdut.xf8.a_634_159#)=vhalf rise=1
meas tran clock8 when v(xdut.xf8.a_27_47#)=vhalf fall=1
meas tran data9 when v(xdut.xf9.a_634_159#)=vhalf rise=1
meas tran clock9 when v(xdut.xf9.a_27_47#)=vhalf fall=1
meas tran data10 when v(xdut.xf10.a_634_159#)=vhalf rise=1
meas tran clock10 when v(xdut.xf10.a_27_47#)=vhalf fall=1
meas tran data11 when v(xdut.xf11.a_634_159#)=vhalf rise=1
meas tran clock11 when v(xdut.xf11.a_27_47#)=vhalf fall=1
meas tran data12 when v(xdut.xf12.a_634_159#)=vhalf rise=1
meas tran clock12 when v(xdut.xf12.a_27_47#)=vhalf fall=1
meas tran data13 when v(xdut.xf13.a_634_159#)=vhalf rise=1
meas tran clock13 when v(xdut.xf13.a_27_47#)=vhalf fall=1
meas tran data14 when v(xdut.xf14.a_634_159#)=vhalf rise=1
meas tran clock14 when v(xdut.xf14.a_27_47#)=vhalf fall=1
meas tran data15 when v(xdut.xf15.a_634_159#)=vhalf rise=1
meas tran clock15 when v(xdut.xf15.a_27_47#)=vhalf fall=1
meas tran data16 when v(xdut.xf16.a_634_159#)=vhalf rise=1
meas tran clock16 when v(xdut.xf16.a_27_47#)=vhalf fall=1
meas tran data17 when v(xdut.xf17.a_634_159#)=vhalf rise=1
meas tran clock17 when v(xdut.xf17.a_27_47#)=vhalf fall=1
meas tran data18 when v(xdut.xf18.a_634_159#)=vhalf rise=1
meas tran clock18 when v(xdut.xf18.a_27_47#)=vhalf fall=1
meas tran data19 when v(xdut.xf19.a_634_159#)=vhalf rise=1
meas tran clock19 when v(xdut.xf19.a_27_47#)=vhalf fall=1
meas tran data20 when v(xdut.xf20.a_634_159#)=vhalf rise=1
meas tran clock20 when v(xdut.xf20.a_27_47#)=vhalf fall=1
meas tran data21 when v(xdut.xf21.a_634_159#)=vhalf rise=1
meas tran clock21 when v(xdut.xf21.a_27_47#)=vhalf fall=1
meas tran data22 when v(xdut.xf22.a_634_159#)=vhalf rise=1
meas tran clock22 when v(xdut.xf22.a_27_47#)=vhalf fall=1
meas tran data23 when v(xdut.xf23.a_634_159#)=vhalf rise=1
meas tran clock23 when v(xdut.xf23.a_27_47#)=vhalf fall=1
meas tran data24 when v(xdut.xf24.a_634_159#)=vhalf rise=1
meas tran clock24 when v(xdut.xf24.a_27_47#)=vhalf fall=1
meas tran data25 when v(xdut.xf25.a_634_159#)=vhalf rise=1
meas tran clock25 when v(xdut.xf25.a_27_47#)=vhalf fall=1
meas tran data26 when v(xdut.xf26.a_634_159#)=vhalf rise=1
meas tran clock26 when v(xdut.xf26.a_27_47#)=vhalf fall=1
meas tran data27 when v(xdut.xf27.a_634_159#)=vhalf rise=1
meas tran clock27 when v(xdut.xf27.a_27_47#)=vhalf fall=1
meas tran data28 when v(xdut.xf28.a_634_159#)=vhalf rise=1
meas tran clock28 when v(xdut.xf28.a_27_47#)=vhalf fall=1
meas tran data29 when v(xdut.xf29.a_634_159#)=vhalf rise=1
meas tran clock29 when v(xdut.xf29.a_27_47#)=vhalf fall=1
meas tran data30 when v(xdut.xf30.a_634_159#)=vhalf rise=1
meas tran clock30 when v(xdut.xf30.a_27_47#)=vhalf fall=1
meas tran data31 when v(xdut.xf31.a_634_159#)=vhalf rise=1
meas tran clock31 when v(xdut.xf31.a_27_47#)=vhalf fall=1
meas tran data32 when v(xdut.xf32.a_634_159#)=vhalf rise=1
meas tran clock32 when v(xdut.xf32.a_27_47#)=vhalf fall=1
meas tran launch_rise when v(xdut.xline.launch)=vhalf rise=1
meas tran timeout_rise when v(xdut.xline.timeout)=vhalf rise=1
meas tran timeout_root when v(xdut.xline.sample)=vhalf rise=1
meas tran timeout_far when v(xdut.far)=vhalf rise=1
meas tran leaf_even when v(xdut.cke1)=vhalf rise=1
meas tran leaf_odd when v(xdut.cko1)=vhalf rise=1
meas tran ckv_fall when v(ckv)=vhalf fall=1
meas tran pwm_rise when v(pwm)=vhalf rise=1
print vhalf
wrdata sample_timeout.txt v(xdut.xline.sample)

* ---- launched: the pulse ends between taps 16 and 17 -----------------------
* The source edge of V2D is placed from the timeout run: the middle of taps
* 16 and 17, less the path from the timeout edge to the far leaf and the
* buffer delay of the bench.
let buffer_delay = pwm_rise - 1.425n
let sample_path = timeout_far - timeout_rise
let pulse_end = (tap16 + tap17)/2 - sample_path - buffer_delay
let pulse_edge = pulse_end + 50p
alter @vpwm[pwl] = [ 0 0 1.4n 0 1.45n $&vsup $&pulse_end $&vsup $&pulse_edge 0 7.75n 0 7.8n $&vsup 8.75n $&vsup 8.8n 0 ]
alter @vv2d[pwl] = [ 0 0 $&pulse_end 0 $&pulse_edge $&vsup 8.75n $&vsup 8.8n 0 ]
destroy all
tran 2p 10.5n 0 10p

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran mid$k find v(t$k) at=7.5n
  meas tran late$k find v(t$k) at=10.1n
end
meas tran clock_mid1 when v(xdut.xf1.a_27_47#)=vhalf fall=1
meas tran clock_mid2 when v(xdut.xf2.a_27_47#)=vhalf fall=1
meas tran clock_mid3 when v(xdut.xf3.a_27_47#)=vhalf fall=1
meas tran clock_mid4 when v(xdut.xf4.a_27_47#)=vhalf fall=1
meas tran clock_mid5 when v(xdut.xf5.a_27_47#)=vhalf fall=1
meas tran clock_mid6 when v(xdut.xf6.a_27_47#)=vhalf fall=1
meas tran clock_mid7 when v(xdut.xf7.a_27_47#)=vhalf fall=1
meas tran clock_mid8 when v(xdut.xf8.a_27_47#)=vhalf fall=1
meas tran clock_mid9 when v(xdut.xf9.a_27_47#)=vhalf fall=1
meas tran clock_mid10 when v(xdut.xf10.a_27_47#)=vhalf fall=1
meas tran clock_mid11 when v(xdut.xf11.a_27_47#)=vhalf fall=1
meas tran clock_mid12 when v(xdut.xf12.a_27_47#)=vhalf fall=1
meas tran clock_mid13 when v(xdut.xf13.a_27_47#)=vhalf fall=1
meas tran clock_mid14 when v(xdut.xf14.a_27_47#)=vhalf fall=1
meas tran clock_mid15 when v(xdut.xf15.a_27_47#)=vhalf fall=1
meas tran clock_mid16 when v(xdut.xf16.a_27_47#)=vhalf fall=1
meas tran clock_mid17 when v(xdut.xf17.a_27_47#)=vhalf fall=1
meas tran clock_mid18 when v(xdut.xf18.a_27_47#)=vhalf fall=1
meas tran clock_mid19 when v(xdut.xf19.a_27_47#)=vhalf fall=1
meas tran clock_mid20 when v(xdut.xf20.a_27_47#)=vhalf fall=1
meas tran clock_mid21 when v(xdut.xf21.a_27_47#)=vhalf fall=1
meas tran clock_mid22 when v(xdut.xf22.a_27_47#)=vhalf fall=1
meas tran clock_mid23 when v(xdut.xf23.a_27_47#)=vhalf fall=1
meas tran clock_mid24 when v(xdut.xf24.a_27_47#)=vhalf fall=1
meas tran clock_mid25 when v(xdut.xf25.a_27_47#)=vhalf fall=1
meas tran clock_mid26 when v(xdut.xf26.a_27_47#)=vhalf fall=1
meas tran clock_mid27 when v(xdut.xf27.a_27_47#)=vhalf fall=1
meas tran clock_mid28 when v(xdut.xf28.a_27_47#)=vhalf fall=1
meas tran clock_mid29 when v(xdut.xf29.a_27_47#)=vhalf fall=1
meas tran clock_mid30 when v(xdut.xf30.a_27_47#)=vhalf fall=1
meas tran clock_mid31 when v(xdut.xf31.a_27_47#)=vhalf fall=1
meas tran clock_mid32 when v(xdut.xf32.a_27_47#)=vhalf fall=1
meas tran launch_late find v(xdut.xline.launch) at=10.1n
meas tran mid_root when v(xdut.xline.sample)=vhalf rise=1
meas tran ckv_rise when v(ckv)=vhalf rise=1
meas tran ckv_next when v(ckv)=vhalf rise=2
meas tran tdc_current avg i(vtdc) from=ckv_rise to=ckv_next
wrdata sample_launched.txt v(xdut.xline.sample)

* ---- short pulse: launched, ends inside the unsampled stages ----------------
alter @vpwm[pwl] = [ 0 0 1.4n 0 1.45n $&vsup 1.7n $&vsup 1.75n 0 7.75n 0 7.8n $&vsup 8.75n $&vsup 8.8n 0 ]
alter @vv2d[pwl] = [ 0 0 1.7n 0 1.75n $&vsup 8.75n $&vsup 8.8n 0 ]
destroy all
tran 2p 8.2n 0 10p

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran short$k find v(t$k) at=7.5n
end
meas tran short_launch max v(xdut.xline.launch) from=0.3n to=7.5n
wrdata sample_short.txt v(xdut.xline.sample)

* ---- no launch: V2D rises with PWM -----------------------------------------
* V2 before V1: PWM and V2D rise together, V1 falls 1 ns later and ends the
* pulse, and the second pulse follows the fall of CKV.
alter @vpwm[pwl] = [ 0 0 1.4n 0 1.45n $&vsup 2.4n $&vsup 2.45n 0 7.75n 0 7.8n $&vsup 8.75n $&vsup 8.8n 0 ]
alter @vv2d[pwl] = [ 0 0 1.4n 0 1.45n $&vsup 8.75n $&vsup 8.8n 0 ]
destroy all
tran 2p 9.5n 0 10p

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran none$k find v(t$k) at=7.5n
end
meas tran none_launch max v(xdut.xline.launch) from=0.3n to=9.5n
meas tran none_v2d when v(v2d)=vhalf rise=1
meas tran none_pwm when v(pwm)=vhalf rise=1
wrdata sample_unlaunched.txt v(xdut.xline.sample)
.endc

.end
