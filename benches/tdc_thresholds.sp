tdc thresholds bench: data and clock arrival at each flop
* ============================================================================
* tdc_thresholds.sp    launch and sample paths of the TDC, two runs
* ============================================================================
* The tdc bench's circuit. A launch run lets the edge run through the whole
* line with V2D low, and a sample run raises V2D with nothing launched. The
* pulse width at which flop k reads 1 is its data arrival after the PWM rise
* less its clock arrival after the V2D rise, both inside the flop.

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

* Both go through the same buffer so that equal source times give equal
* edges at the TDC.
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

* Latches start cleared and the flops in a word of alternating ones.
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

* ---- launch: PWM rises at 1.45 ns and holds, V2D stays low ----------------
* The line fills before the timeout samples it, about 6 ns at ss_cold.
tran 2p 7.2n 0 10p

* master latch output of each flop
meas tran data1 when v(xdut.xf1.a_634_159#)=vhalf rise=1
meas tran data2 when v(xdut.xf2.a_634_159#)=vhalf rise=1
meas tran data3 when v(xdut.xf3.a_634_159#)=vhalf rise=1
meas tran data4 when v(xdut.xf4.a_634_159#)=vhalf rise=1
meas tran data5 when v(xdut.xf5.a_634_159#)=vhalf rise=1
meas tran data6 when v(xdut.xf6.a_634_159#)=vhalf rise=1
meas tran data7 when v(xdut.xf7.a_634_159#)=vhalf rise=1
meas tran data8 when v(xdut.xf8.a_634_159#)=vhalf rise=1
meas tran data9 when v(xdut.xf9.a_634_159#)=vhalf rise=1
meas tran data10 when v(xdut.xf10.a_634_159#)=vhalf rise=1
meas tran data11 when v(xdut.xf11.a_634_159#)=vhalf rise=1
meas tran data12 when v(xdut.xf12.a_634_159#)=vhalf rise=1
meas tran data13 when v(xdut.xf13.a_634_159#)=vhalf rise=1
meas tran data14 when v(xdut.xf14.a_634_159#)=vhalf rise=1
meas tran data15 when v(xdut.xf15.a_634_159#)=vhalf rise=1
meas tran data16 when v(xdut.xf16.a_634_159#)=vhalf rise=1
meas tran data17 when v(xdut.xf17.a_634_159#)=vhalf rise=1
meas tran data18 when v(xdut.xf18.a_634_159#)=vhalf rise=1
meas tran data19 when v(xdut.xf19.a_634_159#)=vhalf rise=1
meas tran data20 when v(xdut.xf20.a_634_159#)=vhalf rise=1
meas tran data21 when v(xdut.xf21.a_634_159#)=vhalf rise=1
meas tran data22 when v(xdut.xf22.a_634_159#)=vhalf rise=1
meas tran data23 when v(xdut.xf23.a_634_159#)=vhalf rise=1
meas tran data24 when v(xdut.xf24.a_634_159#)=vhalf rise=1
meas tran data25 when v(xdut.xf25.a_634_159#)=vhalf rise=1
meas tran data26 when v(xdut.xf26.a_634_159#)=vhalf rise=1
meas tran data27 when v(xdut.xf27.a_634_159#)=vhalf rise=1
meas tran data28 when v(xdut.xf28.a_634_159#)=vhalf rise=1
meas tran data29 when v(xdut.xf29.a_634_159#)=vhalf rise=1
meas tran data30 when v(xdut.xf30.a_634_159#)=vhalf rise=1
meas tran data31 when v(xdut.xf31.a_634_159#)=vhalf rise=1
meas tran data32 when v(xdut.xf32.a_634_159#)=vhalf rise=1
meas tran launch_pwm when v(pwm)=vhalf rise=1
print vhalf
wrdata sample_launch.txt v(xdut.xline.sample)

* ---- sample: V2D rises at 1.45 ns with PWM low -----------------------------
alter @vpwm[pwl] = [ 0 0 7.75n 0 7.8n 0 ]
alter @vv2d[pwl] = [ 0 0 1.4n 0 1.45n $&vsup ]
destroy all
tran 2p 3.5n 0 10p

* inner clock of each flop
meas tran clock1 when v(xdut.xf1.a_27_47#)=vhalf fall=1
meas tran clock2 when v(xdut.xf2.a_27_47#)=vhalf fall=1
meas tran clock3 when v(xdut.xf3.a_27_47#)=vhalf fall=1
meas tran clock4 when v(xdut.xf4.a_27_47#)=vhalf fall=1
meas tran clock5 when v(xdut.xf5.a_27_47#)=vhalf fall=1
meas tran clock6 when v(xdut.xf6.a_27_47#)=vhalf fall=1
meas tran clock7 when v(xdut.xf7.a_27_47#)=vhalf fall=1
meas tran clock8 when v(xdut.xf8.a_27_47#)=vhalf fall=1
meas tran clock9 when v(xdut.xf9.a_27_47#)=vhalf fall=1
meas tran clock10 when v(xdut.xf10.a_27_47#)=vhalf fall=1
meas tran clock11 when v(xdut.xf11.a_27_47#)=vhalf fall=1
meas tran clock12 when v(xdut.xf12.a_27_47#)=vhalf fall=1
meas tran clock13 when v(xdut.xf13.a_27_47#)=vhalf fall=1
meas tran clock14 when v(xdut.xf14.a_27_47#)=vhalf fall=1
meas tran clock15 when v(xdut.xf15.a_27_47#)=vhalf fall=1
meas tran clock16 when v(xdut.xf16.a_27_47#)=vhalf fall=1
meas tran clock17 when v(xdut.xf17.a_27_47#)=vhalf fall=1
meas tran clock18 when v(xdut.xf18.a_27_47#)=vhalf fall=1
meas tran clock19 when v(xdut.xf19.a_27_47#)=vhalf fall=1
meas tran clock20 when v(xdut.xf20.a_27_47#)=vhalf fall=1
meas tran clock21 when v(xdut.xf21.a_27_47#)=vhalf fall=1
meas tran clock22 when v(xdut.xf22.a_27_47#)=vhalf fall=1
meas tran clock23 when v(xdut.xf23.a_27_47#)=vhalf fall=1
meas tran clock24 when v(xdut.xf24.a_27_47#)=vhalf fall=1
meas tran clock25 when v(xdut.xf25.a_27_47#)=vhalf fall=1
meas tran clock26 when v(xdut.xf26.a_27_47#)=vhalf fall=1
meas tran clock27 when v(xdut.xf27.a_27_47#)=vhalf fall=1
meas tran clock28 when v(xdut.xf28.a_27_47#)=vhalf fall=1
meas tran clock29 when v(xdut.xf29.a_27_47#)=vhalf fall=1
meas tran clock30 when v(xdut.xf30.a_27_47#)=vhalf fall=1
meas tran clock31 when v(xdut.xf31.a_27_47#)=vhalf fall=1
meas tran clock32 when v(xdut.xf32.a_27_47#)=vhalf fall=1
meas tran sample_v2d when v(v2d)=vhalf rise=1
meas tran sample_launch max v(xdut.xline.launch) from=0.3n to=3.5n
wrdata sample_sample.txt v(xdut.xline.sample)
.endc

.end
