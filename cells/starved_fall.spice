* ============================================================================
* starved_fall.spice    tFALL current-starved inverter
* ============================================================================

.subckt starved_fall CKV V1 VNS VDD VSS

* ---- precharge and switch ----------------------------------------------------
XPA1  V1   CKV  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ restores V1 within the 2 ns low phase
XNA3  V1   CKV  NA   VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drops under 5 % of the swing at the starving current

* ---- starving NMOS ------------------------------------------------------------------
* One unit finger (1/1 um, as in the delta line and the TDC stages): about
* 100 uA with VNS at 0.96 of a 1.75 V rail.
XNA2  NA   VNS  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bypass ----------------------------------------------------------------------
* Four 0.42/8 um in series carry about 1 uA, under 10 % of Na2 at a 1.50 V rail.
XNA1A NA   VDD  NB1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1B NB1  VDD  NB2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1C NB2  VDD  NB3  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1D NB3  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- load ------------------------------------------------------------------------
* NMOS gate capacitor of the TDC's oxide, so the capacitor corner moves tf
* and the TDC stage delay together. It stays inverted down to the XNOR
* threshold.
XCL   VSS  V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=5.5  ad=0.87 as=0.87 pd=6.58 ps=6.58   $ about 140 fF; with the drawn wiring (21 fF) and the XNOR, V1 carries about 170 fF
.ends starved_fall
