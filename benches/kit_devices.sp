kit device bench: starving devices, threshold and current per micron
* ============================================================================
* kit_devices.sp    starving device threshold and current density
* ============================================================================
* Gate biases are the divider taps with the rail at mid-scale (1.75 V) and
* VREF at 1.75 V. Keep the tap ratios equal to those in the divider.

.param rail_mid = 1.75
.param tap_vns  = {45/50}
.param tap_vps  = {18/50}
.param tap_vnb  = {40/50}
.param tap_vpb  = {24/50}

VDD   vdd   0  {vdd}
VHALF half  0  {vdd/2}
VX    vx    0  0

* ---- threshold sweep: VGS of the NMOS and VSG of the PMOS follow VX -------------
EGP   gsweep 0  vdd vx 1
VMN   half  dn1  0
XN1   dn1   vx     0    0    sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
VMP   dp1   half 0
XP1   dp1   gsweep vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- unit fingers at their bias points, drain at mid-swing ---------------------
VGNS  gns   0  {tap_vns*rail_mid}
VGNB  gnb   0  {tap_vnb*1.75}
VGPS  gps   0  {tap_vps*rail_mid}
VGPB  gpb   0  {tap_vpb*1.75}
VMNS  half  dns  0
VMNB  half  dnb  0
VMPS  dps   half 0
VMPB  dpb   half 0
XNS   dns   gns  0    0    sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB   dnb   gnb  0    0    sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS   dps   gps  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   dpb   gpb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- series switches on the starving fingers at VNS and VPS -------------------------
* Sizes as Na3 in starved_fall and Pb1 in rise_path, output at mid-swing.
* The drop is given in percent of the full output swing (VDD).
VMSN  half  dsn  0
XSN   dsn   vdd  msn  0    sky130_fd_pr__nfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNA  msn   gns  0    0    sky130_fd_pr__nfet_01v8     w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
VMSP  dsp   half 0
XSP   dsp   0    msp  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPA  msp   gps  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB  msp   gps  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.dc VX 0 1.2 0.002

* ---- figures -------------------------------------------------------------------------
* Constant-current threshold at 0.1 uA times W/L.
.meas dc vt_n_v       when i(VMN)=1e-7
.meas dc vt_p_v       when i(VMP)=2e-7
.meas dc i_vns_ua_um  find par('1e6*i(VMNS)') at=0
.meas dc i_vnb_ua_um  find par('1e6*i(VMNB)') at=0
.meas dc i_vps_ua_um  find par('1e6*i(VMPS)') at=0
.meas dc i_vpb_ua_um  find par('1e6*i(VMPB)') at=0
.meas dc switch_n_pct find par('100*(v(half)-v(msn))/v(vdd)') at=0
.meas dc switch_p_pct find par('100*(v(msp)-v(half))/v(vdd)') at=0

.control
set num_threads=1
.endc
.end
