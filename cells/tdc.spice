* ============================================================================
* tdc.spice    delay-line TDC with its sampling flops
* ============================================================================

.include tdc_line.spice

* ---- TDC with its sampling flops -------------------------------------------

* The line alone, with transistor copies of the flop inputs in place of the
* flops, is the VTC bench's load.
.subckt tdc PWM V2D CKV CKVB VNB VPB
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9  T8  T7  T6  T5  T4  T3  T2  T1
+ VDD VSS
XLINE PWM V2D CKV CKVB VNB VPB
+ D1 TAP2 D3 TAP4 D5 TAP6 D7 TAP8 D9 TAP10 D11 TAP12 D13 TAP14 D15 TAP16
+ D17 TAP18 D19 TAP20 D21 TAP22 D23 TAP24 D25 TAP26 D27 TAP28 D29 TAP30 D31 TAP32
+ CKO1 CKE1 CKE2 FAR VDD VSS tdc_line

* The kit well pins VNB and VPB go to VSS and VDD, not to the bias ports.
XF1   CKO1  D1     VSS VSS VDD VDD T1   sky130_fd_sc_hd__dfxtp_1
XF2   CKE1  TAP2   VSS VSS VDD VDD T2   sky130_fd_sc_hd__dfxtp_1
XF3   CKO1  D3     VSS VSS VDD VDD T3   sky130_fd_sc_hd__dfxtp_1
XF4   CKE1  TAP4   VSS VSS VDD VDD T4   sky130_fd_sc_hd__dfxtp_1
XF5   CKO1  D5     VSS VSS VDD VDD T5   sky130_fd_sc_hd__dfxtp_1
XF6   CKE1  TAP6   VSS VSS VDD VDD T6   sky130_fd_sc_hd__dfxtp_1
XF7   CKO1  D7     VSS VSS VDD VDD T7   sky130_fd_sc_hd__dfxtp_1
XF8   CKE1  TAP8   VSS VSS VDD VDD T8   sky130_fd_sc_hd__dfxtp_1
XF9   CKO1  D9     VSS VSS VDD VDD T9   sky130_fd_sc_hd__dfxtp_1
XF10  CKE1  TAP10  VSS VSS VDD VDD T10  sky130_fd_sc_hd__dfxtp_1
XF11  CKO1  D11    VSS VSS VDD VDD T11  sky130_fd_sc_hd__dfxtp_1
XF12  CKE1  TAP12  VSS VSS VDD VDD T12  sky130_fd_sc_hd__dfxtp_1
XF13  CKO1  D13    VSS VSS VDD VDD T13  sky130_fd_sc_hd__dfxtp_1
XF14  CKE1  TAP14  VSS VSS VDD VDD T14  sky130_fd_sc_hd__dfxtp_1
XF15  CKO1  D15    VSS VSS VDD VDD T15  sky130_fd_sc_hd__dfxtp_1
XF16  CKE1  TAP16  VSS VSS VDD VDD T16  sky130_fd_sc_hd__dfxtp_1
XF17  FAR   D17    VSS VSS VDD VDD T17  sky130_fd_sc_hd__dfxtp_1
XF18  CKE2  TAP18  VSS VSS VDD VDD T18  sky130_fd_sc_hd__dfxtp_1
XF19  FAR   D19    VSS VSS VDD VDD T19  sky130_fd_sc_hd__dfxtp_1
XF20  CKE2  TAP20  VSS VSS VDD VDD T20  sky130_fd_sc_hd__dfxtp_1
XF21  FAR   D21    VSS VSS VDD VDD T21  sky130_fd_sc_hd__dfxtp_1
XF22  CKE2  TAP22  VSS VSS VDD VDD T22  sky130_fd_sc_hd__dfxtp_1
XF23  FAR   D23    VSS VSS VDD VDD T23  sky130_fd_sc_hd__dfxtp_1
XF24  CKE2  TAP24  VSS VSS VDD VDD T24  sky130_fd_sc_hd__dfxtp_1
XF25  FAR   D25    VSS VSS VDD VDD T25  sky130_fd_sc_hd__dfxtp_1
XF26  CKE2  TAP26  VSS VSS VDD VDD T26  sky130_fd_sc_hd__dfxtp_1
XF27  FAR   D27    VSS VSS VDD VDD T27  sky130_fd_sc_hd__dfxtp_1
XF28  CKE2  TAP28  VSS VSS VDD VDD T28  sky130_fd_sc_hd__dfxtp_1
XF29  FAR   D29    VSS VSS VDD VDD T29  sky130_fd_sc_hd__dfxtp_1
XF30  CKE2  TAP30  VSS VSS VDD VDD T30  sky130_fd_sc_hd__dfxtp_1
XF31  FAR   D31    VSS VSS VDD VDD T31  sky130_fd_sc_hd__dfxtp_1
XF32  CKE2  TAP32  VSS VSS VDD VDD T32  sky130_fd_sc_hd__dfxtp_1
.ends tdc
