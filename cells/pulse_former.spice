* ============================================================================
* pulse_former.spice    static CMOS XNOR of V1 and V2
* ============================================================================
* PWM = V1 XNOR V2: high from the fall of V1 to the rise of V2. The XNOR is
* an XOR core (two complementary transmission-gate halves would leave PWM
* ratioed), so it is built as AOI22 of the inputs and their complements.

.subckt pulse_former V1 V2 PWM VDD VSS
* ---- input inverters ---------------------------------------------------------
XPI1 V1B V1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ small: light load on the starved nodes
XNI1 V1B V1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 V2B V2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 V2B V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- XOR as AOI22: X = NOT(V1.V2 + V1B.V2B) ------------------------------------
XPX1 PA V1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPX2 PA V2  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPX3 X  V1B PA  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPX4 X  V2B PA  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNX1 X  V1  NA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ stacks of two: twice the unit width
XNX2 NA1 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNX3 X  V1B NA2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNX4 NA2 V2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- output: PWM = NOT X -------------------------------------------------------
XPO PWM X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ drives the launch latch and sample gate
XNO PWM X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pulse_former
