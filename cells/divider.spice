* ============================================================================
* divider.spice    compensated rail divider with input select and bias taps
* ============================================================================
* CAL moves the top of the sense string from VSENSE to VREF, so the same
* taps serve conversion and trim search and the compensated string steps at
* once to the new division.

.subckt divider VSENSE VREF CAL CALB VNS VPS VNB VPB VDD VSS

* ---- input select ---------------------------------------------------------------
* Each PMOS sits in a well at its own input, because the rail may exceed VDD.
* L = 0.5 um keeps |Vt| near 1 V, so the open switch stays off with the rail
* 0.6 V above its gate. 16 um gives about 0.5 kohm, a drop of 7 mV that the
* trim search sees in both modes.
XPSS VSENSE CAL  TOP VSENSE sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPSR VREF   CALB TOP VREF   sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- sense string ---------------------------------------------------------------
* 50 units of about 2.6 kohm: 130 kohm, 15 uA at 1.95 V. VNS at 45/50 and
* VPS at 18/50 of the rail.
XRS1    s1     VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS2    s2     s1     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS3    s3     s2     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS4    s4     s3     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS5    s5     s4     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS6    s6     s5     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS7    s7     s6     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS8    s8     s7     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS9    s9     s8     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS10   s10    s9     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS11   s11    s10    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS12   s12    s11    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS13   s13    s12    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS14   s14    s13    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS15   s15    s14    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS16   s16    s15    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS17   s17    s16    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS18   VPS    s17    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS19   s19    VPS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS20   s20    s19    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS21   s21    s20    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS22   s22    s21    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS23   s23    s22    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS24   s24    s23    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS25   s25    s24    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS26   s26    s25    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS27   s27    s26    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS28   s28    s27    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS29   s29    s28    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS30   s30    s29    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS31   s31    s30    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS32   s32    s31    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS33   s33    s32    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS34   s34    s33    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS35   s35    s34    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS36   s36    s35    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS37   s37    s36    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS38   s38    s37    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS39   s39    s38    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS40   s40    s39    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS41   s41    s40    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS42   s42    s41    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS43   s43    s42    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS44   s44    s43    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS45   VNS    s44    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS46   s46    VNS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS47   s47    s46    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS48   s48    s47    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS49   s49    s48    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRS50   TOP    s49    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65

* ---- sense compensation -----------------------------------------------------------
* Each tap balances its charge on a step at TOP, C_top (1 - 0.90) =
* C_mid (0.90 - 0.36) + C_vns 0.90 and C_mid 0.54 = (C_bot + C_vps) 0.36, so
* both taps follow a rail step at once, at the ratio of the resistors. The
* sizes are trimmed by simulation for the MIM perimeter and the starving
* gates: a step at TOP lands within 0.1 % of the resistor ratio at each tap.
XCT  TOP    VNS   sky130_fd_pr__cap_mim_m3_1 w=47.7 l=47.7   $ C_top 4.5 pF
XCM  VNS    VPS   sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7   $ C_mid 0.38 pF
XCB  VPS    VSS   sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2   $ C_bot 0.30 pF
XCNS VNS    VSS   sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2   $ C_vns 0.25 pF, with C_top holds the gate against the clock kick
XCPS VPS    VSS   sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2   $ C_vps 0.25 pF

* ---- bias string -------------------------------------------------------------------
* VNB at 40/50 and VPB at 24/50 of VREF: at tt the TDC overdrive is 0.83
* (NMOS) and 0.75 (PMOS) of the VTC's at mid-scale, where the corner terms
* of the gain ratio nearly cancel.
XRF1    r1     VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF2    r2     r1     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF3    r3     r2     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF4    r4     r3     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF5    r5     r4     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF6    r6     r5     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF7    r7     r6     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF8    r8     r7     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF9    r9     r8     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF10   r10    r9     VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF11   r11    r10    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF12   r12    r11    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF13   r13    r12    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF14   r14    r13    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF15   r15    r14    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF16   r16    r15    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF17   r17    r16    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF18   r18    r17    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF19   r19    r18    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF20   r20    r19    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF21   r21    r20    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF22   r22    r21    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF23   r23    r22    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF24   VPB    r23    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF25   r25    VPB    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF26   r26    r25    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF27   r27    r26    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF28   r28    r27    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF29   r29    r28    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF30   r30    r29    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF31   r31    r30    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF32   r32    r31    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF33   r33    r32    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF34   r34    r33    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF35   r35    r34    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF36   r36    r35    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF37   r37    r36    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF38   r38    r37    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF39   r39    r38    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF40   VNB    r39    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF41   r41    VNB    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF42   r42    r41    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF43   r43    r42    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF44   r44    r43    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF45   r45    r44    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF46   r46    r45    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF47   r47    r46    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF48   r48    r47    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF49   r49    r48    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65
XRF50   VREF   r49    VSS sky130_fd_pr__res_high_po w=0.35 l=1.65

XCNB VNB    VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF, holds the TDC bias against kicks
XCPB VPB    VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF

* ---- wire estimates ------------------------------------------------------------------
CWT  TOP VSS 10f    $ 50 um from the input select
CWN  VNS VSS 10f    $ 50 um to the starving gate
CWP  VPS VSS 10f    $ 50 um to the starving gate
CWNB VNB VSS 40f    $ 200 um along the TDC line
CWPB VPB VSS 40f    $ 200 um along the TDC line
.ends divider
