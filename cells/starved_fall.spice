* ============================================================================
* starved_fall.spice    tFALL current-starved inverter
* ============================================================================

.subckt starved_fall CKV V1 VNS VDD VSS
XPA1 V1 CKV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ restores V1 well inside the low phase
XNA3 V1 CKV NA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ switch: under 5 % of the starved drop
XNA2 NA VNS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98          $ starving device: sets tf with C_load
XNA1A NA VDD NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ bypass, 4 x 8 um long: under 10 % of Na2 at 1.50 V
XNA1B NB1 VDD NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1C NB2 VDD NB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1D NB3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL V1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35                                              $ 57 fF: linear load, sets the delay scale
.ends starved_fall
