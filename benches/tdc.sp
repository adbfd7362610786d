* tdc bench: one held step through the delay-line TDC
* ============================================================================
* tdc.sp    delay-line TDC, one launched step
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tdc.spice

.csparam vsup  = {vdd}
.csparam vhalf = {vdd/2}

* ---- supplies and bias -----------------------------------------------------

VDD   vdd 0 {vdd}

* VNB and VPB from the converter's own divider, VREF at 1.75 V
VREFS vref_src 0 1.75
RREF  vref_src vref 100
VSNS  vsns_src 0 1.75
RSNS  vsns_src vsense 1
RCAL  0 cal 1k
RCALB vdd calb 1k
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider

* ---- conversion clock and pulse --------------------------------------------

* PWM is 1.4 ns wide, so the sample lands inside the sampled line at every
* corner. The second PWM pulse after CKV falls must leave the latch reset.
VCK   ck_src 0 pulse(0 {vdd} 0.2n 50p 50p 7.15n 20n)
RCK   ck_src ck_in 50
XCKV  ck_in 0 0 vdd vdd ckv  sky130_fd_sc_hd__buf_4
XCKVB ck_in 0 0 vdd vdd ckvb sky130_fd_sc_hd__inv_4

VPWM  pwm_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.6n {vdd} 2.65n 0
+                   7.7n 0 7.75n {vdd} 8.1n {vdd} 8.15n 0)
RPWM  pwm_src pwm_in 50
XPWM  pwm_in 0 0 vdd vdd pwm sky130_fd_sc_hd__buf_2

* ---- device under test -----------------------------------------------------

XDUT  pwm ckv ckvb vnb vpb
+     t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+     t16 t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1
+     vdd 0 tdc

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

* ---- replica flops ---------------------------------------------------------

* The code widths need each flop's decision offset for its data edge. The
* offsets of the 32 flops are not searched. Eight replica flops on a copy of
* a clock leaf are searched instead, four with rising D like the even taps and
* four with falling D like the odd taps. Under mismatch each tap takes the
* offset of one replica of its edge sense, not its own.

* Leaf clock with two edges: 0.1 ns sets each replica to its old D value,
* 0.7 ns is the trial. Three idle leaves load the root as in the TDC.
VRCK   rck_src 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.4n {vdd} 0.45n 0
+                    0.7n 0 0.75n {vdd} 1.2n {vdd} 1.25n 0)
RRCK   rck_src rck_in 50
XRROOT rck_in 0 0 vdd vdd rckb  sky130_fd_sc_hd__inv_4
XRLEAF rckb   0 0 vdd vdd rck   sky130_fd_sc_hd__inv_4
XRDUM1 rckb   0 0 vdd vdd rckd1 sky130_fd_sc_hd__inv_4
XRDUM2 rckb   0 0 vdd vdd rckd2 sky130_fd_sc_hd__inv_4
XRDUM3 rckb   0 0 vdd vdd rckd3 sky130_fd_sc_hd__inv_4
CWRB   rckb 0 8f                $ 40 um, as the root net
CWRCK  rck  0 14f               $ 70 um, as a row of eight flops

* Rising D: buffer, then n, p, n, p stages so the last edge has a tap's slope.
* Reset devices are held off.
VDR1   dr1_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDR1   dr1_src dr1_in 50
XDR1B  dr1_in 0 0 vdd vdd dr1_a sky130_fd_sc_hd__buf_2
XDR1S1 dr1_a dr1_b vnb vdd  vdd 0 tdc_stage_n
XDR1S2 dr1_b dr1_c vpb 0    vdd 0 tdc_stage_p
XDR1S3 dr1_c dr1_e vnb vdd  vdd 0 tdc_stage_n
XDR1S4 dr1_e dr1   vpb 0    vdd 0 tdc_stage_p
XDR1S5 dr1   dr1_z vnb vdd  vdd 0 tdc_stage_n
CWDR1  dr1   0 2f
XFR1   rck dr1 0 0 vdd vdd qr1 sky130_fd_sc_hd__dfxtp_1

VDR2   dr2_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDR2   dr2_src dr2_in 50
XDR2B  dr2_in 0 0 vdd vdd dr2_a sky130_fd_sc_hd__buf_2
XDR2S1 dr2_a dr2_b vnb vdd  vdd 0 tdc_stage_n
XDR2S2 dr2_b dr2_c vpb 0    vdd 0 tdc_stage_p
XDR2S3 dr2_c dr2_e vnb vdd  vdd 0 tdc_stage_n
XDR2S4 dr2_e dr2   vpb 0    vdd 0 tdc_stage_p
XDR2S5 dr2   dr2_z vnb vdd  vdd 0 tdc_stage_n
CWDR2  dr2   0 2f
XFR2   rck dr2 0 0 vdd vdd qr2 sky130_fd_sc_hd__dfxtp_1

VDR3   dr3_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDR3   dr3_src dr3_in 50
XDR3B  dr3_in 0 0 vdd vdd dr3_a sky130_fd_sc_hd__buf_2
XDR3S1 dr3_a dr3_b vnb vdd  vdd 0 tdc_stage_n
XDR3S2 dr3_b dr3_c vpb 0    vdd 0 tdc_stage_p
XDR3S3 dr3_c dr3_e vnb vdd  vdd 0 tdc_stage_n
XDR3S4 dr3_e dr3   vpb 0    vdd 0 tdc_stage_p
XDR3S5 dr3   dr3_z vnb vdd  vdd 0 tdc_stage_n
CWDR3  dr3   0 2f
XFR3   rck dr3 0 0 vdd vdd qr3 sky130_fd_sc_hd__dfxtp_1

VDR4   dr4_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDR4   dr4_src dr4_in 50
XDR4B  dr4_in 0 0 vdd vdd dr4_a sky130_fd_sc_hd__buf_2
XDR4S1 dr4_a dr4_b vnb vdd  vdd 0 tdc_stage_n
XDR4S2 dr4_b dr4_c vpb 0    vdd 0 tdc_stage_p
XDR4S3 dr4_c dr4_e vnb vdd  vdd 0 tdc_stage_n
XDR4S4 dr4_e dr4   vpb 0    vdd 0 tdc_stage_p
XDR4S5 dr4   dr4_z vnb vdd  vdd 0 tdc_stage_n
CWDR4  dr4   0 2f
XFR4   rck dr4 0 0 vdd vdd qr4 sky130_fd_sc_hd__dfxtp_1

* Falling D: buffer, then n, p, n stages
VDF1   df1_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDF1   df1_src df1_in 50
XDF1B  df1_in 0 0 vdd vdd df1_a sky130_fd_sc_hd__buf_2
XDF1S1 df1_a df1_b vnb vdd  vdd 0 tdc_stage_n
XDF1S2 df1_b df1_c vpb 0    vdd 0 tdc_stage_p
XDF1S3 df1_c df1   vnb vdd  vdd 0 tdc_stage_n
XDF1S4 df1   df1_z vpb 0    vdd 0 tdc_stage_p
CWDF1  df1   0 2f
XFF1   rck df1 0 0 vdd vdd qf1 sky130_fd_sc_hd__dfxtp_1

VDF2   df2_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDF2   df2_src df2_in 50
XDF2B  df2_in 0 0 vdd vdd df2_a sky130_fd_sc_hd__buf_2
XDF2S1 df2_a df2_b vnb vdd  vdd 0 tdc_stage_n
XDF2S2 df2_b df2_c vpb 0    vdd 0 tdc_stage_p
XDF2S3 df2_c df2   vnb vdd  vdd 0 tdc_stage_n
XDF2S4 df2   df2_z vpb 0    vdd 0 tdc_stage_p
CWDF2  df2   0 2f
XFF2   rck df2 0 0 vdd vdd qf2 sky130_fd_sc_hd__dfxtp_1

VDF3   df3_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDF3   df3_src df3_in 50
XDF3B  df3_in 0 0 vdd vdd df3_a sky130_fd_sc_hd__buf_2
XDF3S1 df3_a df3_b vnb vdd  vdd 0 tdc_stage_n
XDF3S2 df3_b df3_c vpb 0    vdd 0 tdc_stage_p
XDF3S3 df3_c df3   vnb vdd  vdd 0 tdc_stage_n
XDF3S4 df3   df3_z vpb 0    vdd 0 tdc_stage_p
CWDF3  df3   0 2f
XFF3   rck df3 0 0 vdd vdd qf3 sky130_fd_sc_hd__dfxtp_1

VDF4   df4_src 0 pulse(0 {vdd} 0.6n 50p 50p 5n 20n)
RDF4   df4_src df4_in 50
XDF4B  df4_in 0 0 vdd vdd df4_a sky130_fd_sc_hd__buf_2
XDF4S1 df4_a df4_b vnb vdd  vdd 0 tdc_stage_n
XDF4S2 df4_b df4_c vpb 0    vdd 0 tdc_stage_p
XDF4S3 df4_c df4   vnb vdd  vdd 0 tdc_stage_n
XDF4S4 df4   df4_z vpb 0    vdd 0 tdc_stage_p
CWDF4  df4   0 2f
XFF4   rck df4 0 0 vdd vdd qf4 sky130_fd_sc_hd__dfxtp_1

CLQR1  qr1 0 12f
CLQR2  qr2 0 12f
CLQR3  qr3 0 12f
CLQR4  qr4 0 12f
CLQF1  qf1 0 12f
CLQF2  qf2 0 12f
CLQF3  qf3 0 12f
CLQF4  qf4 0 12f

* ---- analysis --------------------------------------------------------------

.control
set num_threads=1

* ---- launched step ---------------------------------------------------------
tran 2p 8.6n 0 10p

foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  meas tran tap$k when v(xdut.tap$k)=vhalf fall=1
  meas tran clear$k when v(xdut.tap$k)=vhalf rise=1
end
foreach k 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32
  meas tran tap$k when v(xdut.tap$k)=vhalf rise=1
  meas tran clear$k when v(xdut.tap$k)=vhalf fall=1
end

foreach k 1 2 3 4 5 6 7 8
  meas tran clk$k when v(xdut.ck1)=vhalf rise=1
end
foreach k 9 10 11 12 13 14 15 16
  meas tran clk$k when v(xdut.ck2)=vhalf rise=1
end
foreach k 17 18 19 20 21 22 23 24
  meas tran clk$k when v(xdut.ck3)=vhalf rise=1
end
foreach k 25 26 27 28 29 30 31 32
  meas tran clk$k when v(xdut.ck4)=vhalf rise=1
end

meas tran ckv_fall when v(ckv)=vhalf fall=1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  meas tran q$k find v(t$k) at=7n
end
meas tran launch_after find v(xdut.launch) at=8.5n
meas tran sample_after find v(xdut.sample) at=8.5n
print vhalf

* ---- replica flop search ---------------------------------------------------
* Fixed count bisection on each replica's D source delay: lo captures the new
* D value and hi misses it. CKV stays low, so the TDC idles.
alter @vck[pulse] = [ 0 0 0.2n 50p 50p 7.15n 20n ]
destroy all

foreach n r1 r2 r3 r4 f1 f2 f3 f4
  let lo_$n = 0.15n
  let hi_$n = 1.05n
  let capt_$n = 0
  let miss_$n = 0
end

repeat 11
  foreach n r1 r2 r3 r4 f1 f2 f3 f4
    let delay = (lo_$n + hi_$n)/2
    alter vd$n pulse = [ 0 $&vsup $&delay 50p 50p 5n 20n ]
  end
  tran 2p 1.6n 0 10p
  let last = length(time) - 1
  foreach n r1 r2 r3 r4
    let level = v(q$n)[last]
    if level > vhalf
      let lo_$n = (lo_$n + hi_$n)/2
      let capt_$n = 1
    else
      let hi_$n = (lo_$n + hi_$n)/2
      let miss_$n = 1
    end
  end
  foreach n f1 f2 f3 f4
    let level = v(q$n)[last]
    if level < vhalf
      let lo_$n = (lo_$n + hi_$n)/2
      let capt_$n = 1
    else
      let hi_$n = (lo_$n + hi_$n)/2
      let miss_$n = 1
    end
  end
  destroy all
end

* ---- replica offsets -------------------------------------------------------
foreach n r1 r2 r3 r4 f1 f2 f3 f4
  let delay = (lo_$n + hi_$n)/2
  alter vd$n pulse = [ 0 $&vsup $&delay 50p 50p 5n 20n ]
end
tran 2p 1.6n 0 10p
meas tran rep_clk when v(rck)=vhalf rise=2
foreach n r1 r2 r3 r4
  meas tran rep_d$n when v(d$n)=vhalf rise=1
end
foreach n f1 f2 f3 f4
  meas tran rep_d$n when v(d$n)=vhalf fall=1
end
foreach n r1 r2 r3 r4 f1 f2 f3 f4
  let rep_bracket_$n = capt_$n * miss_$n
  let rep_span_$n = hi_$n - lo_$n
  print rep_bracket_$n rep_span_$n
end
.endc

.end
