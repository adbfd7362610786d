* ============================================================================
* tdc_line.spice    TDC delay line with launch, sample and clear control
* ============================================================================

.include tdc_stage_n.spice
.include tdc_stage_p.spice
.include tdc_tap_inv.spice
.include tdc_d_load.spice

* ---- delay-line TDC --------------------------------------------------------

.subckt tdc_line PWM V2D CKV CKVB VNB VPB
+ D1 TAP2 D3 TAP4 D5 TAP6 D7 TAP8 D9 TAP10 D11 TAP12 D13 TAP14 D15 TAP16
+ D17 TAP18 D19 TAP20 D21 TAP22 D23 TAP24 D25 TAP26 D27 TAP28 D29 TAP30 D31 TAP32
+ CKO1 CKE1 CKE2 FAR VDD VSS

* ---- launch latch ----------------------------------------------------------

* LAUNCH sets on PWM while CKV is high and V2D is still low, and holds until
* CLR. When V2 rises before V1 falls, PWM and V2D rise together (two gates
* after V2 each), so PWM is delayed by a buffer to let V2D block the set.
XPWMD   PWM  VSS VSS VDD VDD PWMD sky130_fd_sc_hd__buf_1       $ about 60 ps, the margin of that race
XV2DB   V2D  VSS VSS VDD VDD V2DB sky130_fd_sc_hd__inv_1
XLSET   PWMD V2DB CKV LAUNCH CLRB VSS VSS VDD VDD LAUNCHB sky130_fd_sc_hd__a32oi_1
XLOUT   LAUNCHB VSS VSS VDD VDD LAUNCH sky130_fd_sc_hd__inv_1    $ one stage input

* ---- sample latch ----------------------------------------------------------

* SAMPLE rises once a conversion: on the rise of V2D while CKV is high (the
* end of the first pulse, or V2 first when nothing launched), or on TIMEOUT
* when the edge has run off the line. It falls only on CLR.
XSSET   CKV V2D SAMPLE CLRB TIMEOUT VSS VSS VDD VDD DONEB sky130_fd_sc_hd__a221oi_1
XSROOT  DONEB VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__inv_2     $ two branch inverters and 4 fF
XTOUT   DUMMY VSS VSS VDD VDD TIMEOUT sky130_fd_sc_hd__inv_1

* ---- clear latch -----------------------------------------------------------

* CLR sets once CKV is low and the sample has reached the far leaf, and holds
* until CKV rises. Both stage types are reset. With the stage_n outputs alone
* reset, a passed stage_n fights its starving fingers until the stage_p ahead
* of it falls, and at a strong VNB the line then clears only from its input.
XCSET   FAR CLR CKVB VSS VSS VDD VDD CLRB sky130_fd_sc_hd__o21ai_1
XCOUT   CLRB VSS VSS VDD VDD CLR  sky130_fd_sc_hd__inv_1
XRDRV   CLR  VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2       $ 25 reset gates, not timing critical
XRDRVP  CLRB VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2       $ 24 reset gates

* ---- unsampled stages (N = 16) ---------------------------------------------

* N must stay even so that tap 1 is a stage_n output. Add or remove stages in
* n/p pairs and keep TAP0 as the last output.
XU1   LAUNCH U1    VNB RSTB VDD VSS tdc_stage_n
XU2   U1     U2    VPB RST  VDD VSS tdc_stage_p
XU3   U2     U3    VNB RSTB VDD VSS tdc_stage_n
XU4   U3     U4    VPB RST  VDD VSS tdc_stage_p
XU5   U4     U5    VNB RSTB VDD VSS tdc_stage_n
XU6   U5     U6    VPB RST  VDD VSS tdc_stage_p
XU7   U6     U7    VNB RSTB VDD VSS tdc_stage_n
XU8   U7     U8    VPB RST  VDD VSS tdc_stage_p
XU9   U8     U9    VNB RSTB VDD VSS tdc_stage_n
XU10  U9     U10   VPB RST  VDD VSS tdc_stage_p
XU11  U10    U11   VNB RSTB VDD VSS tdc_stage_n
XU12  U11    U12   VPB RST  VDD VSS tdc_stage_p
XU13  U12    U13   VNB RSTB VDD VSS tdc_stage_n
XU14  U13    U14   VPB RST  VDD VSS tdc_stage_p
XU15  U14    U15   VNB RSTB VDD VSS tdc_stage_n
XU16  U15    TAP0  VPB RST  VDD VSS tdc_stage_p

* ---- sampled stages --------------------------------------------------------

* Odd taps fall and even taps rise as the edge passes. The dummy stage loads
* tap 32 like every other tap and its output is the timeout.
XS1   TAP0  TAP1  VNB RSTB VDD VSS tdc_stage_n
XS2   TAP1  TAP2  VPB RST  VDD VSS tdc_stage_p
XS3   TAP2  TAP3  VNB RSTB VDD VSS tdc_stage_n
XS4   TAP3  TAP4  VPB RST  VDD VSS tdc_stage_p
XS5   TAP4  TAP5  VNB RSTB VDD VSS tdc_stage_n
XS6   TAP5  TAP6  VPB RST  VDD VSS tdc_stage_p
XS7   TAP6  TAP7  VNB RSTB VDD VSS tdc_stage_n
XS8   TAP7  TAP8  VPB RST  VDD VSS tdc_stage_p
XS9   TAP8  TAP9  VNB RSTB VDD VSS tdc_stage_n
XS10  TAP9  TAP10 VPB RST  VDD VSS tdc_stage_p
XS11  TAP10 TAP11 VNB RSTB VDD VSS tdc_stage_n
XS12  TAP11 TAP12 VPB RST  VDD VSS tdc_stage_p
XS13  TAP12 TAP13 VNB RSTB VDD VSS tdc_stage_n
XS14  TAP13 TAP14 VPB RST  VDD VSS tdc_stage_p
XS15  TAP14 TAP15 VNB RSTB VDD VSS tdc_stage_n
XS16  TAP15 TAP16 VPB RST  VDD VSS tdc_stage_p
XS17  TAP16 TAP17 VNB RSTB VDD VSS tdc_stage_n
XS18  TAP17 TAP18 VPB RST  VDD VSS tdc_stage_p
XS19  TAP18 TAP19 VNB RSTB VDD VSS tdc_stage_n
XS20  TAP19 TAP20 VPB RST  VDD VSS tdc_stage_p
XS21  TAP20 TAP21 VNB RSTB VDD VSS tdc_stage_n
XS22  TAP21 TAP22 VPB RST  VDD VSS tdc_stage_p
XS23  TAP22 TAP23 VNB RSTB VDD VSS tdc_stage_n
XS24  TAP23 TAP24 VPB RST  VDD VSS tdc_stage_p
XS25  TAP24 TAP25 VNB RSTB VDD VSS tdc_stage_n
XS26  TAP25 TAP26 VPB RST  VDD VSS tdc_stage_p
XS27  TAP26 TAP27 VNB RSTB VDD VSS tdc_stage_n
XS28  TAP27 TAP28 VPB RST  VDD VSS tdc_stage_p
XS29  TAP28 TAP29 VNB RSTB VDD VSS tdc_stage_n
XS30  TAP29 TAP30 VPB RST  VDD VSS tdc_stage_p
XS31  TAP30 TAP31 VNB RSTB VDD VSS tdc_stage_n
XS32  TAP31 TAP32 VPB RST  VDD VSS tdc_stage_p
XDUM  TAP32 DUMMY VNB RSTB VDD VSS tdc_stage_n

* ---- tap to flop -----------------------------------------------------------

* Every flop sees a rising D. A falling tap drives its flop through a tap
* inverter and also carries a copy of a flop D input. A rising tap drives its
* flop directly and also carries a tap inverter. All taps then load alike.
XI1   TAP1   D1    VDD VSS tdc_tap_inv
XL1   TAP1         VDD VSS tdc_d_load
XI2   TAP2   DX2   VDD VSS tdc_tap_inv
XL2   DX2          VDD VSS tdc_d_load
XI3   TAP3   D3    VDD VSS tdc_tap_inv
XL3   TAP3         VDD VSS tdc_d_load
XI4   TAP4   DX4   VDD VSS tdc_tap_inv
XL4   DX4          VDD VSS tdc_d_load
XI5   TAP5   D5    VDD VSS tdc_tap_inv
XL5   TAP5         VDD VSS tdc_d_load
XI6   TAP6   DX6   VDD VSS tdc_tap_inv
XL6   DX6          VDD VSS tdc_d_load
XI7   TAP7   D7    VDD VSS tdc_tap_inv
XL7   TAP7         VDD VSS tdc_d_load
XI8   TAP8   DX8   VDD VSS tdc_tap_inv
XL8   DX8          VDD VSS tdc_d_load
XI9   TAP9   D9    VDD VSS tdc_tap_inv
XL9   TAP9         VDD VSS tdc_d_load
XI10  TAP10  DX10  VDD VSS tdc_tap_inv
XL10  DX10         VDD VSS tdc_d_load
XI11  TAP11  D11   VDD VSS tdc_tap_inv
XL11  TAP11        VDD VSS tdc_d_load
XI12  TAP12  DX12  VDD VSS tdc_tap_inv
XL12  DX12         VDD VSS tdc_d_load
XI13  TAP13  D13   VDD VSS tdc_tap_inv
XL13  TAP13        VDD VSS tdc_d_load
XI14  TAP14  DX14  VDD VSS tdc_tap_inv
XL14  DX14         VDD VSS tdc_d_load
XI15  TAP15  D15   VDD VSS tdc_tap_inv
XL15  TAP15        VDD VSS tdc_d_load
XI16  TAP16  DX16  VDD VSS tdc_tap_inv
XL16  DX16         VDD VSS tdc_d_load
XI17  TAP17  D17   VDD VSS tdc_tap_inv
XL17  TAP17        VDD VSS tdc_d_load
XI18  TAP18  DX18  VDD VSS tdc_tap_inv
XL18  DX18         VDD VSS tdc_d_load
XI19  TAP19  D19   VDD VSS tdc_tap_inv
XL19  TAP19        VDD VSS tdc_d_load
XI20  TAP20  DX20  VDD VSS tdc_tap_inv
XL20  DX20         VDD VSS tdc_d_load
XI21  TAP21  D21   VDD VSS tdc_tap_inv
XL21  TAP21        VDD VSS tdc_d_load
XI22  TAP22  DX22  VDD VSS tdc_tap_inv
XL22  DX22         VDD VSS tdc_d_load
XI23  TAP23  D23   VDD VSS tdc_tap_inv
XL23  TAP23        VDD VSS tdc_d_load
XI24  TAP24  DX24  VDD VSS tdc_tap_inv
XL24  DX24         VDD VSS tdc_d_load
XI25  TAP25  D25   VDD VSS tdc_tap_inv
XL25  TAP25        VDD VSS tdc_d_load
XI26  TAP26  DX26  VDD VSS tdc_tap_inv
XL26  DX26         VDD VSS tdc_d_load
XI27  TAP27  D27   VDD VSS tdc_tap_inv
XL27  TAP27        VDD VSS tdc_d_load
XI28  TAP28  DX28  VDD VSS tdc_tap_inv
XL28  DX28         VDD VSS tdc_d_load
XI29  TAP29  D29   VDD VSS tdc_tap_inv
XL29  TAP29        VDD VSS tdc_d_load
XI30  TAP30  DX30  VDD VSS tdc_tap_inv
XL30  DX30         VDD VSS tdc_d_load
XI31  TAP31  D31   VDD VSS tdc_tap_inv
XL31  TAP31        VDD VSS tdc_d_load
XI32  TAP32  DX32  VDD VSS tdc_tap_inv
XL32  DX32         VDD VSS tdc_d_load

* ---- sample tree -----------------------------------------------------------

* The leaves are inv_4 because each flop's own 0.42 um clock inverter turns a
* slow leaf edge into skew under mismatch (inv_2 leaves gave twice the spread).
* The odd flops read their taps one tap inverter late. Their branch gets the
* same delay from a narrower pull-down in its first inverter, so both delays
* are gate delays that move together over the corners. Retune XCON when the
* stage sizes change the slope of the taps.
XCE     SAMPLE VSS VSS VDD VDD SEB  sky130_fd_sc_hd__inv_4
XCE1    SEB    VSS VSS VDD VDD CKE1 sky130_fd_sc_hd__inv_4
XCE2    SEB    VSS VSS VDD VDD CKE2 sky130_fd_sc_hd__inv_4
XCOP    SOB    SAMPLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ rises with CLR only, as in inv_2
XCON    SOB    SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ sets the odd branch delay
XCO1    SOB    VSS VSS VDD VDD CKO1 sky130_fd_sc_hd__inv_4
XCO2    SOB    VSS VSS VDD VDD FAR  sky130_fd_sc_hd__inv_4
* CLR reads the far leaf, and the other odd leaf carries the same input.
XFARL   CKO1   VSS VSS VSS VSS VDD VDD FARL sky130_fd_sc_hd__o21ai_1

* ---- wire estimates --------------------------------------------------------

* Wire capacitance at 0.2 fF/um over the route length noted on each line.
* The flops sit in four rows of eight, each row with its own clock leaf.
CWPWM    PWM     VSS 2f      $ 10 um, input to the PWM buffer
CWV2D    V2D     VSS 4f      $ 20 um, input to the latches
CWCKV    CKV     VSS 4f      $ 20 um, to the latches
CWCKVB   CKVB    VSS 2f      $ 10 um, to the clear latch
CWLAUNCH LAUNCH  VSS 2f      $ 10 um, latch to first stage
CWRSTB   RSTB    VSS 30f     $ 150 um along the line to 25 reset devices
CWRST    RST     VSS 30f     $ 150 um along the line to 24 reset devices
CWCLRB   CLRB    VSS 4f      $ 20 um, to the three latches
CWTOUT   TIMEOUT VSS 6f      $ 30 um, line end back to the sample latch
CWVNB    VNB     VSS 30f     $ 150 um along the line
CWVPB    VPB     VSS 30f     $ 150 um along the line
CWSAMP   SAMPLE  VSS 4f      $ 20 um, root to both branch inverters
CWSEB    SEB     VSS 8f      $ 40 um, to the two even leaves
CWSOB    SOB     VSS 8f      $ 40 um, to the two odd leaves
CWCKE1   CKE1    VSS 14f     $ 70 um, row of eight flops
CWCKE2   CKE2    VSS 14f     $ 70 um, row of eight flops
CWCKO1   CKO1    VSS 14f     $ 70 um, row of eight flops
CWFAR    FAR     VSS 14f     $ 70 um, row of eight flops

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
CWTAP1   TAP1    VSS 2f      $ 10 um each, stage to next stage and tap loads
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
CWDUMMY  DUMMY   VSS 2f
CWD1     D1      VSS 1f      $ 5 um each, tap inverter to flop D
CWDX2    DX2     VSS 1f
CWD3     D3      VSS 1f
CWDX4    DX4     VSS 1f
CWD5     D5      VSS 1f
CWDX6    DX6     VSS 1f
CWD7     D7      VSS 1f
CWDX8    DX8     VSS 1f
CWD9     D9      VSS 1f
CWDX10   DX10    VSS 1f
CWD11    D11     VSS 1f
CWDX12   DX12    VSS 1f
CWD13    D13     VSS 1f
CWDX14   DX14    VSS 1f
CWD15    D15     VSS 1f
CWDX16   DX16    VSS 1f
CWD17    D17     VSS 1f
CWDX18   DX18    VSS 1f
CWD19    D19     VSS 1f
CWDX20   DX20    VSS 1f
CWD21    D21     VSS 1f
CWDX22   DX22    VSS 1f
CWD23    D23     VSS 1f
CWDX24   DX24    VSS 1f
CWD25    D25     VSS 1f
CWDX26   DX26    VSS 1f
CWD27    D27     VSS 1f
CWDX28   DX28    VSS 1f
CWD29    D29     VSS 1f
CWDX30   DX30    VSS 1f
CWD31    D31     VSS 1f
CWDX32   DX32    VSS 1f

.ends tdc_line
