noise bench: starved stages of the VTC and the TDC at their switching points
* ============================================================================
* noise.sp    .noise of the starved stages for the jitter estimate
* ============================================================================
* Five stages on the converter's own divider, rail and VREF at 1.75 V:
* starved_fall (tf, on VNS), the tRISE inverter (tr, on VPS), the first
* starved stage of the delta line (on VNB), and a stage_n and a stage_p of
* the TDC (on VNB and VPB), each loaded as in the converter. A transient gives
* each stage's delay and its output slope at half supply, and a second one
* with both string tops 20 mV higher its delay per volt of its tap. Each
* stage is then held at its switching point, found by a DC sweep, and
* .noise gives the density at its output and at each tap. A short line of
* TDC stages gives the code width that the jitter is expressed in.
*
* The tRISE inverter is cut from the rise_path netlist at run time into
* trise_stage.spice, since rise_path holds it with the delta line in one
* subcircuit. ngspice has no periodic noise analysis, so this is an estimate.

.include ../cells/starved_fall.spice
.include ../cells/pulse_former.spice
.include ../cells/rise_path.spice
.include trise_stage.spice

.csparam vsup   = {vdd}
.csparam vhalf  = {vdd/2}
.csparam rail   = 1.75
.csparam raised = 1.77

* ---- supplies and divider ----------------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  1.75
RSNS  vsns0  vsense 1
VLO   lo     0  0
VHI   hi     0  {vdd}
RCAL  lo     cal  1k
RCALB hi     calb 1k
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider

* ---- tf: starved_fall on VNS, the XNOR and the drawn wiring on V1 -------------------
VCKA  cka    0  DC 0 AC 1 PULSE(0 {vdd} 0.5n 50p 50p 8n 20n)
XFA   cka v1a vns vdd 0 starved_fall
XPA   v1a lo pwma v2da vdd 0 pulse_former
CWA   v1a 0 21f

* ---- tr: tRISE inverter on VPS, reset off, the XNOR and wiring on V2 --------------------
VDLB  dlb    0  DC {vdd} AC 1 PULSE({vdd} 0 0.5n 50p 50p 8n 20n)
XTB   dlb hi v2b vps vdd 0 trise_stage
XPB   lo v2b pwmb v2db vdd 0 pulse_former
CWB   v2b 0 21f

* ---- delta line: rise_path on VNB at word 48, the logic's reset word, probed at DA -----
VCKC  ckc    0  DC 0 AC 1 PULSE(0 {vdd} 0.5n 50p 50p 8n 20n)
XDC   ckc hi hi lo lo lo lo v2c vps vnb vpb vdd 0 rise_path
XPC   lo v2c pwmc v2dc vdd 0 pulse_former

* ---- TDC stage_n on VNB: falling tap with its inverter, flop copy and next stage -------
VIND  ind    0  DC 0 AC 1 PULSE(0 {vdd} 0.5n 100p 100p 8n 20n)
XSD   ind  tapd  vnb vdd vdd 0 tdc_stage_n
XID   tapd invd  vdd 0 tdc_tap_inv
XLD   tapd       vdd 0 tdc_d_load
XDD   invd       vdd 0 tdc_d_load
XND   tapd nextd vpb lo vdd 0 tdc_stage_p
XNDL  nextd      vdd 0 tdc_d_load
CWD   tapd 0 2f
CWDI  invd 0 1f

* ---- TDC stage_p on VPB: rising tap with the flop copy, its inverter and next stage -----
VINE  ine    0  DC {vdd} AC 1 PULSE({vdd} 0 0.5n 100p 100p 8n 20n)
XSE   ine  tape  vpb lo vdd 0 tdc_stage_p
XLE   tape       vdd 0 tdc_d_load
XIE   tape inve  vdd 0 tdc_tap_inv
XEL   inve       vdd 0 tdc_d_load
XNE   tape nexte vnb hi vdd 0 tdc_stage_n
XNEL  nexte      vdd 0 tdc_d_load
CWE   tape 0 2f
CWEI  inve 0 1f

* ---- code width: two stage pairs driven by a fifth, taps loaded as in the line ----------
VINL  inl    0  PULSE(0 {vdd} 0.5n 100p 100p 8n 20n)
XL0   inl   line0 vnb vdd vdd 0 tdc_stage_n
XL1   line0 line1 vpb lo  vdd 0 tdc_stage_p
XL2   line1 line2 vnb vdd vdd 0 tdc_stage_n
XL3   line2 line3 vpb lo  vdd 0 tdc_stage_p
XL4   line3 line4 vnb vdd vdd 0 tdc_stage_n
XLI0  line0 lineinv0 vdd 0 tdc_tap_inv
XLL0  line0          vdd 0 tdc_d_load
XLD0  lineinv0       vdd 0 tdc_d_load
XLI1  line1 lineinv1 vdd 0 tdc_tap_inv
XLL1  lineinv1       vdd 0 tdc_d_load
XLD1  line1          vdd 0 tdc_d_load
XLI2  line2 lineinv2 vdd 0 tdc_tap_inv
XLL2  line2          vdd 0 tdc_d_load
XLD2  lineinv2       vdd 0 tdc_d_load
XLI3  line3 lineinv3 vdd 0 tdc_tap_inv
XLL3  lineinv3       vdd 0 tdc_d_load
XLD3  line3          vdd 0 tdc_d_load
XLL4  line4          vdd 0 tdc_d_load
CWL0  line0 0 2f
CWL1  line1 0 2f
CWL2  line2 0 2f
CWL3  line3 0 2f
CWL4  line4 0 2f
CWLI0 lineinv0 0 1f
CWLI1 lineinv1 0 1f
CWLI2 lineinv2 0 1f
CWLI3 lineinv3 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- delays and slopes at the bench rail ------------------------------------------
tran 2p 9n
meas tran start_a when v(cka)=vhalf rise=1
meas tran cross_a when v(v1a)=vhalf fall=1
let rate_a = deriv(v(v1a))
meas tran slope_a find rate_a when v(v1a)=vhalf fall=1
meas tran start_b when v(dlb)=vhalf fall=1
meas tran cross_b when v(v2b)=vhalf rise=1
let rate_b = deriv(v(v2b))
meas tran slope_b find rate_b when v(v2b)=vhalf rise=1
meas tran start_c when v(ckc)=vhalf rise=1
meas tran cross_c when v(xdc.da)=vhalf fall=1
let rate_c = deriv(v(xdc.da))
meas tran slope_c find rate_c when v(xdc.da)=vhalf fall=1
meas tran start_d when v(ind)=vhalf rise=1
meas tran cross_d when v(tapd)=vhalf fall=1
let rate_d = deriv(v(tapd))
meas tran slope_d find rate_d when v(tapd)=vhalf fall=1
meas tran start_e when v(ine)=vhalf fall=1
meas tran cross_e when v(tape)=vhalf rise=1
let rate_e = deriv(v(tape))
meas tran slope_e find rate_e when v(tape)=vhalf rise=1
meas tran line_first when v(line1)=vhalf rise=1
meas tran line_last when v(line3)=vhalf rise=1
meas tran tap_vns find v(vns) at=0.4n
meas tran tap_vps find v(vps) at=0.4n
meas tran tap_vnb find v(vnb) at=0.4n
meas tran tap_vpb find v(vpb) at=0.4n

* ---- the same with both string tops raised --------------------------------------------
alter vsns dc = $&raised
alter vref dc = $&raised
tran 2p 9n
meas tran raised_start_a when v(cka)=vhalf rise=1
meas tran raised_cross_a when v(v1a)=vhalf fall=1
meas tran raised_start_b when v(dlb)=vhalf fall=1
meas tran raised_cross_b when v(v2b)=vhalf rise=1
meas tran raised_start_c when v(ckc)=vhalf rise=1
meas tran raised_cross_c when v(xdc.da)=vhalf fall=1
meas tran raised_start_d when v(ind)=vhalf rise=1
meas tran raised_cross_d when v(tapd)=vhalf fall=1
meas tran raised_start_e when v(ine)=vhalf fall=1
meas tran raised_cross_e when v(tape)=vhalf rise=1
meas tran raised_tap_vns find v(vns) at=0.4n
meas tran raised_tap_vps find v(vps) at=0.4n
meas tran raised_tap_vnb find v(vnb) at=0.4n
meas tran raised_tap_vpb find v(vpb) at=0.4n
alter vsns dc = $&rail
alter vref dc = $&rail

* ---- switching points: a coarse sweep, then 0.1 mV steps around it -------------------
dc vcka 0 $&vsup 5m
meas dc coarse_a when v(v1a)=vhalf fall=1
let low = coarse_a - 0.006
let high = coarse_a + 0.006
dc vcka $&low $&high 100u
meas dc input_a when v(v1a)=vhalf fall=1
alter vcka dc = $&input_a

dc vdlb 0 $&vsup 5m
meas dc coarse_b when v(v2b)=vhalf fall=1
let low = coarse_b - 0.006
let high = coarse_b + 0.006
dc vdlb $&low $&high 100u
meas dc input_b when v(v2b)=vhalf fall=1
alter vdlb dc = $&input_b

dc vckc 0 $&vsup 5m
meas dc coarse_c when v(xdc.da)=vhalf fall=1
let low = coarse_c - 0.006
let high = coarse_c + 0.006
dc vckc $&low $&high 100u
meas dc input_c when v(xdc.da)=vhalf fall=1
alter vckc dc = $&input_c

dc vind 0 $&vsup 5m
meas dc coarse_d when v(tapd)=vhalf fall=1
let low = coarse_d - 0.006
let high = coarse_d + 0.006
dc vind $&low $&high 100u
meas dc input_d when v(tapd)=vhalf fall=1
alter vind dc = $&input_d

dc vine 0 $&vsup 5m
meas dc coarse_e when v(tape)=vhalf fall=1
let low = coarse_e - 0.006
let high = coarse_e + 0.006
dc vine $&low $&high 100u
meas dc input_e when v(tape)=vhalf fall=1
alter vine dc = $&input_e

op
let held_a = v(v1a)
let held_b = v(v2b)
let held_c = v(xdc.da)
let held_d = v(tapd)
let held_e = v(tape)
print held_a held_b held_c held_d held_e
print vhalf

* ---- output densities at the switching points, and at the taps -----------------------
* Plots are cleared before each noise run, so that its densities always
* land in plot noise1.
destroy all
noise v(v1a) vcka dec 20 1e4 1e11
setplot noise1
wrdata noise_a.txt onoise_spectrum
destroy all
noise v(v2b) vdlb dec 20 1e4 1e11
setplot noise1
wrdata noise_b.txt onoise_spectrum
destroy all
noise v(xdc.da) vckc dec 20 1e4 1e11
setplot noise1
wrdata noise_c.txt onoise_spectrum
destroy all
noise v(tapd) vind dec 20 1e4 1e11
setplot noise1
wrdata noise_d.txt onoise_spectrum
destroy all
noise v(tape) vine dec 20 1e4 1e11
setplot noise1
wrdata noise_e.txt onoise_spectrum
destroy all
noise v(vns) vcka dec 20 1e4 1e11
setplot noise1
wrdata noise_vns.txt onoise_spectrum
destroy all
noise v(vps) vcka dec 20 1e4 1e11
setplot noise1
wrdata noise_vps.txt onoise_spectrum
destroy all
noise v(vnb) vcka dec 20 1e4 1e11
setplot noise1
wrdata noise_vnb.txt onoise_spectrum
destroy all
noise v(vpb) vcka dec 20 1e4 1e11
setplot noise1
wrdata noise_vpb.txt onoise_spectrum
.endc

.end
