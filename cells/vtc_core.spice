* ============================================================================
* vtc_core.spice    clock stretcher and differential voltage-to-time core
* ============================================================================
* CKV is CLK ORed with CLK delayed by about 2 ns, so the conversion window
* stays open for about 7 ns of the 10 ns period.

.include starved_fall.spice
.include rise_path.spice
.include pulse_former.spice

.subckt vtc_core CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNS VPS VNB VPB PWM V2D CKV CKVB VDD VSS
* ---- clock input ---------------------------------------------------------------
XPC0   CK1   CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input buffer: one light load on CLK
XNC0   CK1   CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC1   CK2   CK1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1   CK2   CK1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- 2 ns delay: long-channel inverters ----------------------------------------
XPY1   DY1   CK2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ slow by length; four stages give about 2 ns at tt with the drawn wiring
XNY1   DY1   CK2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPY2   DY2   DY1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNY2   DY2   DY1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPY3   DY3   DY2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNY3   DY3   DY2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPY4   DY4   DY3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNY4   DY4   DY3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- CKVB = NOT (CK2 OR DY4), CKV = NOT CKVB ----------------------------------
XPO1   PO    CK2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ NOR2 pull-up stack; CKVB drives 24 line resets
XPO2   CKVB  DY4   PO    VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNO1   CKVB  CK2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2   CKVB  DY4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPO3   CKV   CKVB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ drives both starved inverters, the latch and 24 line resets
XNO3   CKV   CKVB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- converter -------------------------------------------------------------------
XFALL CKV V1 VNS VDD VSS starved_fall
XRISE CKV TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 V2 VPS VNB VPB VDD VSS rise_path
XPULSE V1 V2 PWM V2D VDD VSS pulse_former

* Wire loads come from the drawn core's extraction.
.ends vtc_core
