* ============================================================================
* divider.spice    compensated rail divider, reference taps, tap select
* ============================================================================
* The sense and reference strings are the same 50-unit res_high_po string, so
* a reference tap reads exactly what the sense tap reads at VREF = 1.75 V.

.subckt divider VSENSE VREF CAL CALB VNS VPS VNB VPB VDD VSS

* ---- sense string ----------------------------------------------------------
* 50 units of about 2.6 kohm (w 0.35, l 1.65): 130 kohm, 15 uA at 1.95 V.
XRS1     s1     VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS2     s2     s1     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS3     s3     s2     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS4     s4     s3     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS5     s5     s4     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS6     s6     s5     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS7     s7     s6     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS8     s8     s7     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS9     s9     s8     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS10    s10    s9     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS11    s11    s10    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS12    s12    s11    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS13    s13    s12    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS14    s14    s13    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS15    s15    s14    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS16    s16    s15    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS17    s17    s16    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS18    VP     s17    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS19    s19    VP     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS20    s20    s19    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS21    s21    s20    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS22    s22    s21    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS23    s23    s22    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS24    s24    s23    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS25    s25    s24    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS26    s26    s25    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS27    s27    s26    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS28    s28    s27    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS29    s29    s28    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS30    s30    s29    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS31    s31    s30    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS32    s32    s31    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS33    s33    s32    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS34    s34    s33    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS35    VN     s34    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS36    s36    VN     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS37    s37    s36    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS38    s38    s37    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS39    s39    s38    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS40    s40    s39    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS41    s41    s40    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS42    s42    s41    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS43    s43    s42    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS44    s44    s43    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS45    s45    s44    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS46    s46    s45    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS47    s47    s46    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS48    s48    s47    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS49    s49    s48    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS50    VSENSE s49    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65

* ---- sense compensation ----------------------------------------------------
* Each tap balances its charge on a rail step: C_top (1 - 0.70) =
* C_mid (0.70 - 0.36) + C_vns 0.70 and C_mid 0.34 = (C_bot + C_vps) 0.36,
* with C_vns = C_vps = 0.5 pF after the tap select. Each tap then follows a
* rail step at once, at the ratio of the resistors.
XCT  VSENSE VN    sky130_fd_pr__cap_mim_m3_1 w=34.4 l=34.4   $ C_top 2.37 pF
XCM  VN     VP    sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0   $ C_mid 1.06 pF
XCB  VP     VSS   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ C_bot 0.50 pF

* ---- reference string ------------------------------------------------------
* VPB 12/50 (0.42 V), VPR 18/50, VNB 30/50 (1.05 V), VNR 35/50 of VREF.
* VPB sits low because pfet |Vt| reaches 0.69 V at ss_cold.
XRF1     r1     VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF2     r2     r1     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF3     r3     r2     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF4     r4     r3     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF5     r5     r4     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF6     r6     r5     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF7     r7     r6     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF8     r8     r7     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF9     r9     r8     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF10    r10    r9     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF11    r11    r10    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF12    VPB    r11    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF13    r13    VPB    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF14    r14    r13    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF15    r15    r14    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF16    r16    r15    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF17    r17    r16    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF18    VPR    r17    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF19    r19    VPR    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF20    r20    r19    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF21    r21    r20    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF22    r22    r21    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF23    r23    r22    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF24    r24    r23    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF25    r25    r24    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF26    r26    r25    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF27    r27    r26    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF28    r28    r27    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF29    r29    r28    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF30    VNB    r29    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF31    r31    VNB    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF32    r32    r31    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF33    r33    r32    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF34    r34    r33    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF35    VNR    r34    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF36    r36    VNR    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF37    r37    r36    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF38    r38    r37    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF39    r39    r38    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF40    r40    r39    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF41    r41    r40    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF42    r42    r41    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF43    r43    r42    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF44    r44    r43    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF45    r45    r44    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF46    r46    r45    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF47    r47    r46    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF48    r48    r47    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF49    r49    r48    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF50    VREF   r49    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65

* ---- reference decoupling --------------------------------------------------
XCNR VNR    VSS   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF: 4x C_vns, small CAL charge share
XCPR VPR    VSS   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF, as VNR
XCNB VNB    VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF: holds the TDC bias against kicks
XCPB VPB    VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF, as VNB

* ---- tap select --------------------------------------------------------------
* CAL low passes the sense taps, CAL high the reference taps. Each gate is
* a few hundred ohms, so VNS and VPS settle to 1 % within 2 ns of a rail step.
XMN1 VN  CALB VNS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ VNS near 1.2 V: PMOS carries most
XMP1 VN  CAL  VNS VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2 VNR CAL  VNS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VNR CALB VNS VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN3 VP  CALB VPS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ VPS near 0.63 V: NMOS carries most
XMP3 VP  CAL  VPS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 VPR CAL  VPS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP4 VPR CALB VPS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNS VNS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ C_vns 0.5 pF: holds the gate against the clock kick
XCPS VPS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ C_vps 0.5 pF

* ---- wire estimates ----------------------------------------------------------
CWN  VNS VSS 10f    $ 50 um to the starving gate
CWP  VPS VSS 10f    $ 50 um to the starving gate
CWNB VNB VSS 40f    $ 200 um along the TDC line
CWPB VPB VSS 40f    $ 200 um along the TDC line
.ends divider
