* ============================================================================
* rise_path.spice    delta line, trim load and tRISE starved inverter
* ============================================================================
* CKV rising reaches DL as a falling edge through three inversions, so V2
* rises delta + tr after the clock. Both starved stages of the delta line run
* from the TDC bias (VNB, VPB) and carry the same binary-weighted load, so a
* trim step follows the TDC's LSB over the corners. A trim bit loads its
* nodes through an NMOS switch whose far side is a MOS capacitor.

.subckt rise_path CKV TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 V2 VPS VNB VPB VDD VSS
* ---- plain input stage -------------------------------------------------------
XPD0    D0    CKV    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ plain buffer of CKV
XND0    D0    CKV    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- PMOS-starved stage, trimmed (rising edge at DA) --------------------------
XPD1    DA    D0     PA    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch
XPS1    PA    VPB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ starved from VPB like a TDC stage; long pfets have |Vt| near 0.95 V
XND1    DA    D0     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fast reset edge

* ---- NMOS-starved stage, trimmed (falling edge at DL) -------------------------
XPD2    DL    DA     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast reset edge
XND2    DL    DA     NB    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch
XNS2    NB    VNB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ starved from VNB like a TDC stage

* ---- trim load: bit k is 2^k units on DA and on DL ---------------------------
XSA0    DA    TRIM0  CA0   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ switch, 1 unit
XCA0    VSS   CA0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ MOS capacitor
XSB0    DL    TRIM0  CB0   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB0    VSS   CB0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA1    DA    TRIM1  CA1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ switch, 2 units
XCA1    VSS   CA1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ MOS capacitor
XSB1    DL    TRIM1  CB1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCB1    VSS   CB1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA2    DA    TRIM2  CA2   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ switch, 4 units
XCA2    VSS   CA2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ MOS capacitor
XSB2    DL    TRIM2  CB2   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCB2    VSS   CB2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSA3    DA    TRIM3  CA3   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3   $ switch, 8 units
XCA3    VSS   CA3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3   $ MOS capacitor
XSB3    DL    TRIM3  CB3   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XCB3    VSS   CB3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSA4    DA    TRIM4  CA4   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02   $ switch, 16 units
XCA4    VSS   CA4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02   $ MOS capacitor
XSB4    DL    TRIM4  CB4   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XCB4    VSS   CB4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XSA5    DA    TRIM5  CA5   VSS  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46   $ switch, 32 units
XCA5    VSS   CA5    VSS   VSS  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46   $ MOS capacitor
XSB5    DL    TRIM5  CB5   VSS  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XCB5    VSS   CB5    VSS   VSS  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ---- tRISE starved inverter ---------------------------------------------------
XNB1    V2    DL     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ restores V2 well inside the low phase
XPB1    V2    DL     PB    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch: under 5 % of the starved drop
XPB2A   PB    VPS    PB2   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ starving stack of two short pfets: long ones lose 0.4 V of overdrive
XPB2B   PB2   VPS    VDD   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB3A   PB    VSS    PC1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bypass, 4 x 8 um long: under 10 % of Pb2 at 2.00 V
XPB3B   PC1   VSS    PC2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3C   PC2   VSS    PC3   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3D   PC3   VSS    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCL     V2    VSS  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35   $ 57 fF, equal to the tFALL load
.ends rise_path
