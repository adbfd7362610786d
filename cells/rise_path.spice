* ============================================================================
* rise_path.spice    delta line, trim load and tRISE starved inverter
* ============================================================================
* CKV rising reaches DL as a falling edge through three inversions, so V2
* rises delta + tr after the clock. Both starved stages of the delta line run
* from VNB on the TDC's own NMOS unit fingers and carry the same
* binary-weighted load. A PMOS-starved stage here made delta shrink at
* ff_hot and grow at ss_cold, the same way as tr, so the first pulse closed
* at the low end at ff_hot and ran past the window at ss_cold. A trim bit
* loads its nodes through an NMOS switch whose far side is a MOS capacitor.

.subckt rise_path CKV TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 V2 VPS VNB VPB VDD VSS

* ---- NMOS-starved stage, trimmed (falling edge at DA) -------------------------
XPD1    DA    CKV    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast reset edge
XND1    DA    CKV    NA    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch
XNS1A   NA    VNB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two NMOS unit fingers on VNB
XNS1B   NA    VNB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- plain middle stage (rising edge at DB) -----------------------------------
* A slow long-channel pull-up here doubled its delay under the drawn wiring
* of DB. It is now a plain inverter; the wiring of DA, DB and DL gives the
* fixed delay that keeps the first pulse open at 1.50 V at ff_hot.
XPD0    DB    DA     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82   $ plain; wide enough that the drawn wiring of DB adds little delay
XND0    DB    DA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NMOS-starved stage, trimmed (falling edge at DL) -------------------------
XPD2    DL    DB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast reset edge
XND2    DL    DB     NB    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch
XNS2A   NB    VNB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two NMOS unit fingers on VNB
XNS2B   NB    VNB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- trim load: bit k is 2^k units on DA and on DL ---------------------------
* A unit is a 0.42/0.15 um switch whose far side is a MOS capacitor of the same
* size. Bits 1 to 5 are two equal halves, each with its own capacitor, so the
* drawn array places them about one centre and every plate stays a short local
* wire (a plate wire shared by two halves would outweigh bit 0).
XSA0    DA    TRIM0  CA0   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ switch, 1 unit
XCA0    VSS   CA0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ MOS capacitor
XSA1L   DA    TRIM1  CA1L  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ switch, half of 2 units
XCA1L   VSS   CA1L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA1R   DA    TRIM1  CA1R  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCA1R   VSS   CA1R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2L   DA    TRIM2  CA2L  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ switch, half of 4 units
XCA2L   VSS   CA2L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA2R   DA    TRIM2  CA2R  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCA2R   VSS   CA2R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA3L   DA    TRIM3  CA3L  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ switch, half of 8 units
XCA3L   VSS   CA3L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSA3R   DA    TRIM3  CA3R  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCA3R   VSS   CA3R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSA4L   DA    TRIM4  CA4L  VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3   $ switch, half of 16 units
XCA4L   VSS   CA4L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSA4R   DA    TRIM4  CA4R  VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XCA4R   VSS   CA4R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSA5L   DA    TRIM5  CA5L  VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02   $ switch, half of 32 units
XCA5L   VSS   CA5L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XSA5R   DA    TRIM5  CA5R  VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XCA5R   VSS   CA5R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XSB0    DL    TRIM0  CB0   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB0    VSS   CB0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1L   DL    TRIM1  CB1L  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB1L   VSS   CB1L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1R   DL    TRIM1  CB1R  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB1R   VSS   CB1R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2L   DL    TRIM2  CB2L  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCB2L   VSS   CB2L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB2R   DL    TRIM2  CB2R  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCB2R   VSS   CB2R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB3L   DL    TRIM3  CB3L  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCB3L   VSS   CB3L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSB3R   DL    TRIM3  CB3R  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCB3R   VSS   CB3R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSB4L   DL    TRIM4  CB4L  VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XCB4L   VSS   CB4L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSB4R   DL    TRIM4  CB4R  VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XCB4R   VSS   CB4R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSB5L   DL    TRIM5  CB5L  VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XCB5L   VSS   CB5L   VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XSB5R   DL    TRIM5  CB5R  VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XCB5R   VSS   CB5R   VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* ---- tRISE starved inverter ---------------------------------------------------
XNB1    V2    DL     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small: held on while DL falls, it delays the rise of V2
XPB1    V2    DL     PB    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ switch, lvt: a standard pfet drops 11 % of the swing at ss_cold

* Two PMOS unit fingers on VPS, the same device as the TDC's PMOS stages:
* about 67 uA at mid-scale.
XPB2A   PB    VPS    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2B   PB    VPS    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bypass: four 0.42/8 um in series, under 10 % of Pb2 at a 2.00 V rail.
XPB3A   PB    VSS    PC1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3B   PC1   VSS    PC2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3C   PC2   VSS    PC3   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3D   PC3   VSS    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- V2 reset -------------------------------------------------------------------
* V2 is cleared as soon as CKV falls, like V1, so it does not wait for the
* delta line to clear through its trim load.
XPR     CKL   CKV    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNR     CKL   CKV    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4    V2    CKL    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ off while CKV is high

* ---- load ------------------------------------------------------------------------
* PMOS gate capacitor of the same oxide as the NMOS one on V1. V2 rises only to the
* XNOR threshold before the edge counts, so the device stays inverted.
XCL     VDD   V2     VDD   VDD  sky130_fd_pr__pfet_01v8 w=3 l=4.55 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ about 116 fF; with the drawn wiring (21 fF) and the XNOR, V2 carries about 147 fF
.ends rise_path
