* ============================================================================
* bucvtc.spice    converter top: divider, VTC core and TDC
* ============================================================================
* The leaf cells are supplied by the netlist that includes this file.

.subckt bucvtc VSENSE VREF CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ VDD VSS

* ---- tap-select complement ------------------------------------------------------
XPCAL CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives four gate pairs, static
XNCAL CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- blocks -------------------------------------------------------------------------
XDIV VSENSE VREF CAL CALB VNS VPS VNB VPB VDD VSS divider
XVTC CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNS VPS VNB VPB PWM V2D CKV CKVB VDD VSS vtc_core
XTDC PWM V2D CKV CKVB VNB VPB
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ VDD VSS tdc

* ---- wire estimates ---------------------------------------------------------------
CWVNB VNB VSS 20f    $ 100 um, divider to TDC
CWVPB VPB VSS 20f    $ 100 um, divider to TDC
CWPWM PWM VSS 6f     $ 30 um, core to TDC latch
CWCKV CKV VSS 6f     $ 30 um, core to TDC latch
CWCKB CKVB VSS 6f    $ 30 um, core to TDC latch
.ends bucvtc
