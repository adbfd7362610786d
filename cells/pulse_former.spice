* ============================================================================
* pulse_former.spice    static CMOS XNOR of V1 and V2
* ============================================================================
* PWM = V1 XNOR V2: high from the fall of V1 to the rise of V2. The XNOR is
* an XOR core (two complementary transmission-gate halves would leave PWM
* ratioed), so it is built as AOI22 of the inputs and their complements.

.subckt pulse_former V1 V2 PWM V2D VDD VSS
* ---- input inverters ---------------------------------------------------------
XPI1 V1B V1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62    $ about 6 fF on V1 against its 150 fF, strong enough that the drawn wiring of V1B does not slow the edge
XNI1 V1B V1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPI2 V2B V2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XNI2 V2B V2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ---- XOR as AOI22: X = NOT(V1.V2 + V1B.V2B) ------------------------------------
XPX1 PA V1  VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPX2 PA V2  VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPX3 X  V1B PA  VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPX4 X  V2B PA  VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNX1 X  V1  NA1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    $ stacks of two: twice the unit width
XNX2 NA1 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNX3 X  V1B NA2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNX4 NA2 V2B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ---- output: PWM = NOT X -------------------------------------------------------
XPO PWM X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ drives the launch latch and sample gate
XNO PWM X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- V2D = NOT V2B, for the TDC's launch gate and sample ------------------------
XPD V2D V2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XND V2D V2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dummy of the V2D buffer on V1B, so both input inverters see the same load
* and add the same delay to tf and tr.
XPM V1D V1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM V1D V1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pulse_former
