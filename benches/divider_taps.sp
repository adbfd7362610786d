divider taps bench: VNS and VPS in sense and CAL mode
* ============================================================================
* divider_taps.sp    settled divider taps, sense and CAL mode
* ============================================================================
* Operating points only: the rail at 1.50 V and 2.00 V with CAL low, then CAL
* high with VREF at 1.75 V. The taps feed only gates, so they carry no DC load.

.csparam vsup = {vdd}

* ---- supplies and references ---------------------------------------------------
VDD   vdd    0  {vdd}
VREF  vref0  0  1.75
RREF  vref0  vref 100
VSNS  vsns0  0  1.50
RSNS  vsns0  vsense 1

* ---- CAL and its inverter --------------------------------------------------------
VCAL  cal0   0  0
RCAL  cal0   cal  1k
XPCAL calb   cal  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCAL calb   cal  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- divider ----------------------------------------------------------------------
XDIV  vsense vref cal calb vns vps vnb vpb vdd 0 divider

.control
set num_threads=1

op
let sense_vns_150 = v(vns)
let sense_vps_150 = v(vps)
print sense_vns_150 sense_vps_150

alter vsns dc = 2.00
op
let sense_vns_200 = v(vns)
let sense_vps_200 = v(vps)
print sense_vns_200 sense_vps_200

alter vcal dc = $&vsup
op
let cal_vns_175 = v(vns)
let cal_vps_175 = v(vps)
print cal_vns_175 cal_vps_175
.endc

.end
