* ============================================================================
* tdc.spice    delay-line TDC with sampling flops
* ============================================================================

* ---- line stages -----------------------------------------------------------

* The edge from the launch latch rises, so stage_n sees a rising input and
* only its falling output is starved. The reset device clears the line in
* parallel while CKV is low, because a sequential clear through the unstarved
* devices would take about 160 ps a stage against the starving current.
.subckt tdc_stage_n IN OUT VNB CKV VDD VSS
XP   OUT IN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ unstarved, holds the idle level
XN1  OUT IN  MID VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ switch, area sets its Vt spread against the input slope
XN2  MID VNB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5  l=0.5  ad=1.31 as=1.31 pd=9.58 ps=9.58    $ starving, long L for matching
XR   OUT CKV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ reset, outdrives the starved pull-down at VNB 1.05 V
.ends tdc_stage_n

* The starving PMOS is kept at L = 0.18 because the pfet threshold rises
* steeply with length and VPB leaves too little overdrive on a longer device.
* Its width carries the matching instead.
.subckt tdc_stage_p IN OUT VPB CKVB VDD VSS
XP2  MID VPB VDD VDD sky130_fd_pr__pfet_01v8 w=15   l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ starving, wide for matching
XP1  OUT IN  MID VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ switch
XN   OUT IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ unstarved, holds the idle level
XR   OUT CKVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ reset, outdrives the starved pull-up at VPB 0.42 V
.ends tdc_stage_p

* ---- delay-line TDC --------------------------------------------------------

.subckt tdc PWM CKV CKVB VNB VPB
+ T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9  T8  T7  T6  T5  T4  T3  T2  T1
+ VDD VSS

* ---- launch latch ----------------------------------------------------------

* Reset-dominant: CKVB high holds LAUNCH at 0 and the CKV input of the AOI
* blocks PWM, so the second XNOR pulse after CKV falls never sets it.
XLSET   PWM CKV LAUNCH VSS VSS VDD VDD LAUNCHB sky130_fd_sc_hd__a21oi_1
XLHOLD  CKVB LAUNCHB   VSS VSS VDD VDD LAUNCH  sky130_fd_sc_hd__nor2_1

* ---- unsampled stages (N = 16) ---------------------------------------------

* N must stay even so that tap 1 is the output of a stage_n. Add or remove
* stages in n/p pairs and keep TAP0 as the last output.
XU1  LAUNCH U1   VNB CKV  VDD VSS tdc_stage_n
XU2  U1     U2   VPB CKVB VDD VSS tdc_stage_p
XU3  U2     U3   VNB CKV  VDD VSS tdc_stage_n
XU4  U3     U4   VPB CKVB VDD VSS tdc_stage_p
XU5  U4     U5   VNB CKV  VDD VSS tdc_stage_n
XU6  U5     U6   VPB CKVB VDD VSS tdc_stage_p
XU7  U6     U7   VNB CKV  VDD VSS tdc_stage_n
XU8  U7     U8   VPB CKVB VDD VSS tdc_stage_p
XU9  U8     U9   VNB CKV  VDD VSS tdc_stage_n
XU10 U9     U10  VPB CKVB VDD VSS tdc_stage_p
XU11 U10    U11  VNB CKV  VDD VSS tdc_stage_n
XU12 U11    U12  VPB CKVB VDD VSS tdc_stage_p
XU13 U12    U13  VNB CKV  VDD VSS tdc_stage_n
XU14 U13    U14  VPB CKVB VDD VSS tdc_stage_p
XU15 U14    U15  VNB CKV  VDD VSS tdc_stage_n
XU16 U15    TAP0 VPB CKVB VDD VSS tdc_stage_p

* ---- sampled stages --------------------------------------------------------

* Odd taps fall when the edge passes, so they read 1 idle and 0 once passed.
* Even taps read the reverse. The logic inverts T1, T3, ... T31.
XS1   TAP0  TAP1  VNB CKV  VDD VSS tdc_stage_n
XS2   TAP1  TAP2  VPB CKVB VDD VSS tdc_stage_p
XS3   TAP2  TAP3  VNB CKV  VDD VSS tdc_stage_n
XS4   TAP3  TAP4  VPB CKVB VDD VSS tdc_stage_p
XS5   TAP4  TAP5  VNB CKV  VDD VSS tdc_stage_n
XS6   TAP5  TAP6  VPB CKVB VDD VSS tdc_stage_p
XS7   TAP6  TAP7  VNB CKV  VDD VSS tdc_stage_n
XS8   TAP7  TAP8  VPB CKVB VDD VSS tdc_stage_p
XS9   TAP8  TAP9  VNB CKV  VDD VSS tdc_stage_n
XS10  TAP9  TAP10 VPB CKVB VDD VSS tdc_stage_p
XS11  TAP10 TAP11 VNB CKV  VDD VSS tdc_stage_n
XS12  TAP11 TAP12 VPB CKVB VDD VSS tdc_stage_p
XS13  TAP12 TAP13 VNB CKV  VDD VSS tdc_stage_n
XS14  TAP13 TAP14 VPB CKVB VDD VSS tdc_stage_p
XS15  TAP14 TAP15 VNB CKV  VDD VSS tdc_stage_n
XS16  TAP15 TAP16 VPB CKVB VDD VSS tdc_stage_p
XS17  TAP16 TAP17 VNB CKV  VDD VSS tdc_stage_n
XS18  TAP17 TAP18 VPB CKVB VDD VSS tdc_stage_p
XS19  TAP18 TAP19 VNB CKV  VDD VSS tdc_stage_n
XS20  TAP19 TAP20 VPB CKVB VDD VSS tdc_stage_p
XS21  TAP20 TAP21 VNB CKV  VDD VSS tdc_stage_n
XS22  TAP21 TAP22 VPB CKVB VDD VSS tdc_stage_p
XS23  TAP22 TAP23 VNB CKV  VDD VSS tdc_stage_n
XS24  TAP23 TAP24 VPB CKVB VDD VSS tdc_stage_p
XS25  TAP24 TAP25 VNB CKV  VDD VSS tdc_stage_n
XS26  TAP25 TAP26 VPB CKVB VDD VSS tdc_stage_p
XS27  TAP26 TAP27 VNB CKV  VDD VSS tdc_stage_n
XS28  TAP27 TAP28 VPB CKVB VDD VSS tdc_stage_p
XS29  TAP28 TAP29 VNB CKV  VDD VSS tdc_stage_n
XS30  TAP29 TAP30 VPB CKVB VDD VSS tdc_stage_p
XS31  TAP30 TAP31 VNB CKV  VDD VSS tdc_stage_n
XS32  TAP31 TAP32 VPB CKVB VDD VSS tdc_stage_p
XDUM  TAP32 DUMMY VNB CKV  VDD VSS tdc_stage_n

* ---- sample clock ----------------------------------------------------------

* One shot: LAUNCHB is low only while the latch is set, so the NOR rises
* when PWM falls and drops when CKV resets the latch. The leaves are inv_4
* rather than inv_2 because inv_2 leaves showed up to 7 ps of skew under
* mismatch.
XSGATE  LAUNCHB PWM VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__nor2_1
XCROOT  SAMPLE      VSS VSS VDD VDD SAMPLEB sky130_fd_sc_hd__inv_4
XCLEAF1 SAMPLEB     VSS VSS VDD VDD CK1 sky130_fd_sc_hd__inv_4
XCLEAF2 SAMPLEB     VSS VSS VDD VDD CK2 sky130_fd_sc_hd__inv_4
XCLEAF3 SAMPLEB     VSS VSS VDD VDD CK3 sky130_fd_sc_hd__inv_4
XCLEAF4 SAMPLEB     VSS VSS VDD VDD CK4 sky130_fd_sc_hd__inv_4

* ---- sampling flops --------------------------------------------------------

* The kit well pins VNB and VPB go to VSS and VDD, not to the bias ports.
XF1   CK1 TAP1  VSS VSS VDD VDD T1  sky130_fd_sc_hd__dfxtp_1
XF2   CK1 TAP2  VSS VSS VDD VDD T2  sky130_fd_sc_hd__dfxtp_1
XF3   CK1 TAP3  VSS VSS VDD VDD T3  sky130_fd_sc_hd__dfxtp_1
XF4   CK1 TAP4  VSS VSS VDD VDD T4  sky130_fd_sc_hd__dfxtp_1
XF5   CK1 TAP5  VSS VSS VDD VDD T5  sky130_fd_sc_hd__dfxtp_1
XF6   CK1 TAP6  VSS VSS VDD VDD T6  sky130_fd_sc_hd__dfxtp_1
XF7   CK1 TAP7  VSS VSS VDD VDD T7  sky130_fd_sc_hd__dfxtp_1
XF8   CK1 TAP8  VSS VSS VDD VDD T8  sky130_fd_sc_hd__dfxtp_1
XF9   CK2 TAP9  VSS VSS VDD VDD T9  sky130_fd_sc_hd__dfxtp_1
XF10  CK2 TAP10 VSS VSS VDD VDD T10 sky130_fd_sc_hd__dfxtp_1
XF11  CK2 TAP11 VSS VSS VDD VDD T11 sky130_fd_sc_hd__dfxtp_1
XF12  CK2 TAP12 VSS VSS VDD VDD T12 sky130_fd_sc_hd__dfxtp_1
XF13  CK2 TAP13 VSS VSS VDD VDD T13 sky130_fd_sc_hd__dfxtp_1
XF14  CK2 TAP14 VSS VSS VDD VDD T14 sky130_fd_sc_hd__dfxtp_1
XF15  CK2 TAP15 VSS VSS VDD VDD T15 sky130_fd_sc_hd__dfxtp_1
XF16  CK2 TAP16 VSS VSS VDD VDD T16 sky130_fd_sc_hd__dfxtp_1
XF17  CK3 TAP17 VSS VSS VDD VDD T17 sky130_fd_sc_hd__dfxtp_1
XF18  CK3 TAP18 VSS VSS VDD VDD T18 sky130_fd_sc_hd__dfxtp_1
XF19  CK3 TAP19 VSS VSS VDD VDD T19 sky130_fd_sc_hd__dfxtp_1
XF20  CK3 TAP20 VSS VSS VDD VDD T20 sky130_fd_sc_hd__dfxtp_1
XF21  CK3 TAP21 VSS VSS VDD VDD T21 sky130_fd_sc_hd__dfxtp_1
XF22  CK3 TAP22 VSS VSS VDD VDD T22 sky130_fd_sc_hd__dfxtp_1
XF23  CK3 TAP23 VSS VSS VDD VDD T23 sky130_fd_sc_hd__dfxtp_1
XF24  CK3 TAP24 VSS VSS VDD VDD T24 sky130_fd_sc_hd__dfxtp_1
XF25  CK4 TAP25 VSS VSS VDD VDD T25 sky130_fd_sc_hd__dfxtp_1
XF26  CK4 TAP26 VSS VSS VDD VDD T26 sky130_fd_sc_hd__dfxtp_1
XF27  CK4 TAP27 VSS VSS VDD VDD T27 sky130_fd_sc_hd__dfxtp_1
XF28  CK4 TAP28 VSS VSS VDD VDD T28 sky130_fd_sc_hd__dfxtp_1
XF29  CK4 TAP29 VSS VSS VDD VDD T29 sky130_fd_sc_hd__dfxtp_1
XF30  CK4 TAP30 VSS VSS VDD VDD T30 sky130_fd_sc_hd__dfxtp_1
XF31  CK4 TAP31 VSS VSS VDD VDD T31 sky130_fd_sc_hd__dfxtp_1
XF32  CK4 TAP32 VSS VSS VDD VDD T32 sky130_fd_sc_hd__dfxtp_1

* ---- wire estimates --------------------------------------------------------

* Wire capacitance at 0.2 fF/um over the route length noted on each line.
* The flops sit in four rows of eight, each row with its own clock leaf.
CWPWM    PWM     VSS 4f      $ 20 um, input to latch and sample gate
CWCKV    CKV     VSS 30f     $ 150 um along the line to the reset devices
CWCKVB   CKVB    VSS 30f     $ 150 um along the line to the reset devices
CWLAUNCH LAUNCH  VSS 2f      $ 10 um, latch to first stage
CWLB     LAUNCHB VSS 2f      $ 10 um, latch to sample gate
CWVNB    VNB     VSS 30f     $ 150 um along the line
CWVPB    VPB     VSS 30f     $ 150 um along the line
CWSAMP   SAMPLE  VSS 1f      $ 5 um, gate to root
CWROOT   SAMPLEB VSS 8f      $ 40 um, root to four leaves
CWCK1    CK1     VSS 14f     $ 70 um, row of eight flops
CWCK2    CK2     VSS 14f     $ 70 um, row of eight flops
CWCK3    CK3     VSS 14f     $ 70 um, row of eight flops
CWCK4    CK4     VSS 14f     $ 70 um, row of eight flops

CWU1     U1      VSS 2f      $ 10 um each stage to the next
CWU2     U2      VSS 2f
CWU3     U3      VSS 2f
CWU4     U4      VSS 2f
CWU5     U5      VSS 2f
CWU6     U6      VSS 2f
CWU7     U7      VSS 2f
CWU8     U8      VSS 2f
CWU9     U9      VSS 2f
CWU10    U10     VSS 2f
CWU11    U11     VSS 2f
CWU12    U12     VSS 2f
CWU13    U13     VSS 2f
CWU14    U14     VSS 2f
CWU15    U15     VSS 2f
CWTAP0   TAP0    VSS 2f
CWTAP1   TAP1    VSS 2f      $ 10 um each, stage to next stage and flop D
CWTAP2   TAP2    VSS 2f
CWTAP3   TAP3    VSS 2f
CWTAP4   TAP4    VSS 2f
CWTAP5   TAP5    VSS 2f
CWTAP6   TAP6    VSS 2f
CWTAP7   TAP7    VSS 2f
CWTAP8   TAP8    VSS 2f
CWTAP9   TAP9    VSS 2f
CWTAP10  TAP10   VSS 2f
CWTAP11  TAP11   VSS 2f
CWTAP12  TAP12   VSS 2f
CWTAP13  TAP13   VSS 2f
CWTAP14  TAP14   VSS 2f
CWTAP15  TAP15   VSS 2f
CWTAP16  TAP16   VSS 2f
CWTAP17  TAP17   VSS 2f
CWTAP18  TAP18   VSS 2f
CWTAP19  TAP19   VSS 2f
CWTAP20  TAP20   VSS 2f
CWTAP21  TAP21   VSS 2f
CWTAP22  TAP22   VSS 2f
CWTAP23  TAP23   VSS 2f
CWTAP24  TAP24   VSS 2f
CWTAP25  TAP25   VSS 2f
CWTAP26  TAP26   VSS 2f
CWTAP27  TAP27   VSS 2f
CWTAP28  TAP28   VSS 2f
CWTAP29  TAP29   VSS 2f
CWTAP30  TAP30   VSS 2f
CWTAP31  TAP31   VSS 2f
CWTAP32  TAP32   VSS 2f
CWDUMMY  DUMMY   VSS 2f      $ 10 um stub

.ends tdc
