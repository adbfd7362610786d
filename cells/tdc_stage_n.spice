* ============================================================================
* tdc_stage_n.spice    NMOS-starved stage of the TDC line
* ============================================================================
* The starving devices are the unit fingers of the VTC: nfet_01v8 1/1 um on
* VNB and pfet_01v8_lvt 1/0.5 um on VPB, so the LSB moves with tf and tr over
* the corners. The reset device clears each stage in parallel while CKV is
* low, because a clear through the unstarved devices in sequence would take
* about 160 ps a stage.

* ---- NMOS-starved stage: rising input, starved falling output ------------------
.subckt tdc_stage_n IN OUT VNB CKV VDD VSS
XP   OUT IN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ unstarved, holds the idle level
XN1  OUT IN  MID VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ switch
XN2A MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2C MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2D MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2E MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2F MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XR   OUT CKV VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ reset, outdrives the six fingers
.ends tdc_stage_n
