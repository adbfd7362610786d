.. ============================================================================
.. datasheet.rst    bucvtc supply-droop monitor datasheet
.. ============================================================================

====================================
bucvtc 5-bit 100 MS/s droop monitor
====================================

1. Description
==============

bucvtc converts a processor core rail between 1.55 and 1.95 V into a 5-bit
code once every 10 ns, with an LSB of 12.5 mV, so clock-stretching logic
sees a droop within one conversion. It is designed at transistor level on
SKY130 and needs no sample-and-hold.

The rail is divided down by a compensated res_high_po string and drives two
current-starved inverters in opposite senses. The falling delay tf of one
shrinks with the rail while the rising delay tr of the other grows. An XNOR
of the two outputs gives a first pulse of width delta + tr - tf in every
conversion, where delta is the delay of a line whose load a 6-bit trim word
sets. A 32-stage delay-line TDC, starved from the same unit devices, counts
that width, and the count of ones in its thermometer is the code. A
successive-approximation search in the control logic sets the trim word so
that a 1.75 V reference falls on the 15-to-16 transition.

Every figure below names the run that made it and says where it comes from:
the Python model, transistor benches with schematic blocks, or transistor
benches with the drawn VTC core's extraction in place of its schematic.
The whole-converter benches use the extracted core with the schematic
divider and TDC. The logic runs in Icarus through d_cosim, except in the
power bench, where it is the routed netlist of the OpenROAD flow as kit
transistors.

2. Block diagram
================

The converter contains the divider, the VTC core (clock stretcher,
starved_fall, rise_path and pulse_former), the TDC and the control logic.

.. code-block:: text

                +------------+  VNS VPS  +----------------------------+  PWM V2D  +-----------------+  T[32:1]  +----------------+
     VSENSE --->|  divider   |---------->|          vtc_core          |---------->|       tdc       |---------->| bucvtc_control |---> CODE[4:0]
     VREF ----->| input      |  VNB VPB  |  clock stretcher -> CKV    |  CKV CKVB |  launch latch,  |           |  tap sorting,  |---> OVER
     CAL ------>| select,    |---------->|  starved_fall (tf)         |---------->|  16 + 32 starved|           |  code register,|---> CAL_DONE
                | res_high_po|     |     |  rise_path (delta, trim,tr)|           |  stages, one    |           |  trim search   |
                | + MIM      |     |     |  pulse_former (XNOR, V2D)  |           |  sample a       |           +----------------+
                +------------+     |     +----------------------------+           |  conversion,    |                  |
     CLK ---------------------------------->   (drawn, extracted)                  |  32 dfxtp_1     |   TRIM[5:0], CAL |
                                   +---------------------------------------------->|                 |<-----------------+
                                                                                   +-----------------+

3. Pins
=======

The pins of the converter (cells bucvtc and bucvtc_control) are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VSENSE
     - in
     - sensed rail, converted from 1.55 to 1.95 V
   * - VREF
     - in
     - reference, 1.75 V, for the bias string and the trim search
   * - CLK
     - in
     - conversion clock, 100 MHz, 50 % duty; a conversion starts on each rising edge
   * - RST_N
     - in
     - asynchronous active-low reset; sets TRIM to its reset word, 48
   * - CAL_START
     - in
     - a rising edge starts a trim search; after power-up it may rise no
       sooner than 2 us after VDD and VREF reach their levels, and it rises
       again after VDD has moved (Section 12)
   * - CODE[4:0]
     - out
     - conversion result, valid one period after its sampling edge, from
       the end of the first search after power-up (Section 12)
   * - OVER
     - out
     - tap 32 of the thermometer, high when the rail is above range
   * - CAL_DONE
     - out
     - high once a trim search has ended
   * - TRIM[5:0], CAL
     - internal
     - trim word to the VTC core, input select of the divider
   * - VDD, VSS
     - supply
     - sensor supply, 1.71 to 1.89 V

4. Operating conditions
=======================

The characteristics of Section 5 are given at the three corners in the
following table. Every bench drives VSENSE through 1 ohm, VREF through
100 ohm and CLK through 50 ohm with 50 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.71
     - 0
     - high
   * - ff_hot
     - fast
     - 1.89
     - 100
     - low

Below 1.55 V the code clips at 0, and above 1.95 V it clips at 31 with OVER
high. The rail may exceed the sensor supply, since the divider's input
switches sit in wells at their own inputs.

5. Electrical characteristics
=============================

The figures in the following table come from the ``signoff run`` of the CI
run of commit a08e984 on a clean clone, on transistors with the drawn
core extracted, unless the column says otherwise. The converter rows run at
the trim word searched at each corner (40 at tt, 7 at ss_cold and 50 at ff_hot); the VTC rows and the
aperture, droop and sine rows run at the logic's reset word, 48. Limits are
the specification's, or the design's own where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 28 16 9 9 9 9 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Source
   * - monotonic (code reversals)
     - 0
     - 0
     - 0
     - 0
     - met
     - transistors, core extracted
   * - missing_codes
     - 0
     - 0
     - 0
     - 0
     - met
     - transistors, core extracted
   * - endpoint
     - at most 5 LSB
     - 1.75
     - 0.75
     - 3.25
     - met
     - transistors, core extracted
   * - endpoint_stretch (stretch)
     - at most 3 LSB
     - 1.75
     - 0.75
     - 3.25
     - not met
     - transistors, core extracted
   * - inl (tt)
     - at most 1 LSB
     - 1.20
     - n/a
     - n/a
     - not met
     - transistors, core extracted
   * - function_typical (tt)
     - at most 2 LSB
     - 2
     - n/a
     - n/a
     - met
     - transistors, core extracted
   * - function_corners
     - at most 5 LSB
     - 2
     - 2
     - 4
     - met
     - transistors, core extracted
   * - sine_aperture
     - at most 1 LSB
     - 1
     - 1
     - 1
     - met
     - transistors, core extracted
   * - droop_response
     - at most 1 LSB
     - 0
     - 1
     - 0
     - met
     - transistors, core extracted
   * - power (tt)
     - at most 0.8 mW
     - 1.43
     - n/a
     - n/a
     - not met
     - transistors, core extracted
   * - vtc_linearity
     - at most 2 % of span
     - 3.25
     - 1.62
     - 7.41
     - not met
     - vtc bench, core extracted
   * - linearity_ratio (stretch)
     - at least 3
     - 2.92
     - 6.38
     - 1.11
     - not met
     - vtc bench, core extracted
   * - model_inl (tt, model)
     - at most 0.5 LSB
     - 0.486
     - n/a
     - n/a
     - met
     - model
   * - gain_ratio (own)
     - 0.85 to 1.15
     - 0.975
     - 0.920
     - 1.109
     - met
     - vtc bench, core extracted
   * - first_pulse_150 (own, reset word)
     - at least 0.2 ns
     - 0.32
     - 1.08
     - no pulse
     - not met
     - vtc bench, core extracted
   * - tdc_parity (own, schematic)
     - at most 0.2 LSB
     - 0.114
     - 0.723
     - 0.040
     - not met
     - tdc bench, schematic
   * - trim_agreement (own)
     - at most 1 step
     - 0
     - 0
     - 0
     - met
     - transistors, core extracted
   * - trim_inside (own)
     - 0 words at 0 or 63
     - 0
     - 0
     - 0
     - met
     - transistors, core extracted
   * - over_range_low (own, code at 1.40 V)
     - 0
     - 0
     - 0
     - 0
     - met
     - transistors, core extracted
   * - over_range_high (own, OVER at 2.30 V)
     - 1
     - 1
     - 1
     - 1
     - met
     - transistors, core extracted
   * - model_offset_after_trim (own, model)
     - at most 0.5 LSB
     - 0.06
     - 0.12
     - 0.12
     - met
     - model
   * - model_jitter (own, tt, model)
     - at most 0.1 LSB rms
     - 0.059
     - n/a
     - n/a
     - met
     - model
   * - vtc_linearity_mismatch (30 samples, tt)
     - at most 2 % of span
     - worst 3.76 (from 2.95)
     - n/a
     - n/a
     - not met
     - vtc bench, core extracted
   * - tdc_missing_codes_mismatch (30 samples, tt, schematic)
     - 0
     - 0 in every sample
     - n/a
     - n/a
     - met
     - tdc bench, schematic
   * - logic_bench
     - 0 failures
     - 0 of 472738 checks
     - n/a
     - n/a
     - met
     - Icarus testbench
   * - logic_reset
     - 0 unknown outputs
     - 0
     - n/a
     - n/a
     - met
     - Icarus reset test
   * - logic_routing (flow)
     - 0 violations
     - 0
     - n/a
     - n/a
     - met
     - OpenROAD flow
   * - logic_setup_slack (flow, slow and fast corner)
     - at least 0 ns
     - 0.133
     - n/a
     - n/a
     - met
     - OpenROAD flow
   * - logic_hold_slack (flow, slow and fast corner)
     - at least 0 ns
     - 0.030
     - n/a
     - n/a
     - met
     - OpenROAD flow
   * - vtc_core: vtc_linearity_core
     - at most 2 % of span
     - 3.06
     - 1.38
     - 5.70
     - not met
     - vtc_core bench, core extracted
   * - vtc_core: DRC, LVS
     - zero errors, match
     - pass
     - n/a
     - n/a
     - met
     - signoff on the drawn core
   * - planted faults (bypass, registered tap, single rise finger, layout marker)
     - each caught
     - caught
     - n/a
     - n/a
     - met
     - signoff on patched copies

The TDC LSB reads 47.9 ps at tt, 81.9 ps at ss_cold and 34.6 ps at ff_hot,
with a DNL of 0.10, 0.40 and 0.06 LSB (tdc bench, schematic). The VTC
sensitivity reads 3.78, 6.07 and 3.09 ps/mV (vtc bench). Under mismatch
(30 samples at tt) the TDC has no missing code in any sample, and the VTC
linearity runs from 2.95 to 3.76 % of span.

6. Offset before and after trim
===============================

The offset is the signed distance of the 15-to-16 transition from 1.75 V.
Before trim it is taken at the logic's reset word, after trim at the word
that the search finds. The following table gives the Python model's
offsets at every corner (``make model-corners``, on the model's block decks
with the drawn core extracted) beside the words that the transistor search
found in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 22 20

   * - Corner
     - Offset before trim (LSB, model)
     - Searched word (model)
     - Offset after trim (LSB, model)
     - Searched word (transistors)
   * - tt
     - -1.92
     - 37
     - -0.06
     - 40
   * - ss_cold
     - -4.56
     - 6
     - -0.12
     - 7
   * - ff_hot
     - +0.17
     - 49
     - -0.12
     - 50

Over 30 mismatch samples of the block decks at tt (``make
model-mismatch``, model) the offset before trim runs from -4.82 to +0.08
LSB (sigma 1.19 LSB) and the offset after trim from -0.15 to -0.01 LSB.
One trim step is 0.17 LSB at tt (model), which bounds the offset after
trim. The tables of both targets are in ``doc/model_corners.rst`` and
``doc/model_mismatch.rst``.

7. Transfer, INL and DNL
========================

The rail ramp runs from 1.50 to 2.00 V in half-LSB steps at the searched
word. The transition levels are found by the histogram method, INL is taken
from T1 to T31 against their least-squares line, and DNL is the spacing of
neighbouring levels less one LSB. The plots below were made from the codes
of the CI run's ramp benches by ``scripts/plot_datasheet.py`` (transistors,
extracted core).

.. image:: transfer.png

.. image:: inl_dnl.png

INL reads 1.20, 0.67, 1.36 LSB and the largest DNL 0.50, 1.00, 0.50 LSB at tt, ss_cold and ff_hot (CI run, transistors, core extracted). No code is missing and the codes never fall. Since the ramp steps by half an LSB, each level is known to a quarter LSB.

8. VTC curve
============

The first pulse width against the rail comes from the vtc bench at the
reset word, on 17 DC rail points from 1.55 to 1.95 V (CI run, extracted
core). The curve bends at the low end of the range at ff_hot, where the
pulse at 1.55 V is 0.23 ns and the VTC's linearity reads 7.4 % of span, and
is straightest at ss_cold (1.6 %).

.. image:: vtc_curve.png

9. Aperture delay
=================

The droop bench steps the rail from 1.65 to 1.85 V at ten phases against
the clock edge, 0.4 ns apart from -1.0 to 2.6 ns, and takes the aperture
delay as the phase at which the code crosses the middle of the codes before
and after the step. It
reads 1.6 ns at tt, 2.3 ns at ss_cold and 1.4 ns at ff_hot (CI run,
extracted core, reset word). A phase-locked 25 MHz, 200 mV pk-pk sine then
reads within 1 LSB of the DC transfer one aperture delay after the edge at
every corner, and a 100 mV droop between two conversions appears whole in
the next code (step error 0, 1 and 0 LSB).

10. Power
=========

The power bench converts a rail ramp from 1.55 to 1.95 V at 100 MS/s and
the reset word at tt, with the logic as kit transistors and each block on
its own supply. The ramp runs as two parts side by side, each of six
measured conversions after two discarded ones from reset. The following
table gives the power by block (CI run, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Block
     - Power (mW)
   * - divider (with the sense and reference inputs)
     - 0.050
   * - vtc_core
     - 0.317
   * - tdc
     - 0.801
   * - logic (routed netlist as kit transistors)
     - 0.264
   * - clock input
     - 0.001
   * - total
     - 1.434

The total exceeds the specification's 0.8 mW. The TDC line's switched
charge sets most of it (design notes 42 and 50).

11. Jitter
==========

Jitter is an estimate from .noise, because ngspice has no periodic noise
analysis. The model_noise bench runs .noise on starved_fall, the tRISE
inverter, a delta-line stage and a TDC stage of each kind, each held at its
switching point on the converter's divider, with the poly resistors' noise
included. Each output noise is integrated and divided by the slope at the
switching threshold. At tt the estimate is 0.059 LSB rms at code 31
(2.8 ps), of which tr gives 0.053 LSB, tf 0.018 LSB and delta 0.020 LSB
(CI run, model on its noise deck).

12. Trim search
===============

A rising edge of CAL_START starts the search. CAL then switches the top of
the sense string from VSENSE to VREF, so the VTC sees the 1.75 V reference
through the same taps as the rail. After five conversions of settling, the
search sets the trim bits from the most significant down. A trial word is
applied on a conversion whose code is discarded, and the next conversion
reads tap 16 of the thermometer: the bit is kept when tap 16 reads 0. After
the least significant bit CAL returns low, five more conversions let the
sense taps settle, and CAL_DONE rises. The search takes 22 conversions
(220 ns at 100 MHz), and the rail may take any value meanwhile. The settling
count comes from the divider step bench at high R and C with the rail at
1.50 and 2.00 V.

The ramp bench runs the search twice side by side at every corner, with the
rail at 1.55 and at 1.95 V. In the CI run both searches found the same word
at every corner (40 at tt, 7 at ss_cold and 50 at ff_hot), none at 0 or 63.

After power-up, CAL_START may rise, and CODE may be used, no sooner than
2 us after VDD and VREF have reached their levels. The bias taps VNB and
VPB, which set the delay of every TDC stage and of the delta line, charge
through the bias string, and a search that starts before they have settled
finds a word for bias levels that the converter no longer has once they
settle.

The wait is an estimate from the cells and the kit's models, since every
bench starts from a DC operating point and none from power-up. Each tap
charges its 1 pF MIM, 90 fF of wire estimates and the gates of the starving
fingers on it: 154 nfet_01v8 1/1 um on VNB (the line's 25 stage_n and four
in the delta line) and 384 pfet_01v8_lvt 1/0.5 um on VPB (the line's 24
stage_p), at most 1.36 and 1.57 pF at the gate oxide's capacitance. A unit
of the string is 2.60 kohm at tt and 2.93 kohm at high R and 0 C, and the
MIM 1.02 and 1.14 pF (the kit's res_high_po and cap_mim_m3_1 models, one
device each in an operating point and an AC point). Solved as two nodes on
the string, the slower of the two taps' modes has a time constant of 106 ns
at tt and 125 ns at ss_cold. At ss_cold, where the TDC's PMOS has its least
overdrive, the kit device bench (``signoff sim`` of the kit bench at
ss_cold, commit 2bf202a: threshold 0.49 V, 18.3 uA/um at VPS and 7.5 uA/um
at VPB, fitted with a power law in the overdrive) gives a stage_p delay that
changes by 0.53 % per mV of VPB. The edge of code 31 crosses 23 stage_p of
1.15 LSB each (81.9 ps LSB, stage_p 25 ps slower than stage_n), so 0.7 mV on
VPB moves it by 0.1 LSB; the NMOS fingers on VNB change their delay by less
than half as much per mV. Both taps come within 0.7 mV of their levels
0.79 us after the supplies rise at tt and 0.93 us at ss_cold, and 2 us holds
that with twice the estimated tap capacitance (1.86 us).

The searched word holds for the sensor supply at which the search ran. The
starving PMOS of the VTC and of the TDC take their overdrive from VDD, so
at a held word the code follows VDD, and the search is repeated after VDD
has moved.

13. Layout
==========

The VTC core is drawn by ``scripts/draw_vtc_core.py`` (``make layout``):
unit fingers, common-centroid starving devices with dummies, the trim array
around one centroid, and V1 and V2 of equal length to the XNOR. It holds
110 devices on 6628 um2, and its extraction adds 518 fF of wiring
capacitance (CI run, signoff/vtc_core.toml). DRC reads no error and LVS
matches.

.. image:: vtc_core_layout.png

14. Rows not met
================

The following rows are not met. Each stands in ``signoff/pending`` with its
best figure and the attempts recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Row
     - Figure of the CI run
     - Limit
     - Attempts (design notes)
   * - inl
     - 1.20 LSB at tt
     - at most 1 LSB
     - 44, 55, 56
   * - power
     - 1.43 mW at tt
     - at most 0.8 mW
     - 42, 50
   * - vtc_linearity
     - 3.25, 1.62 and 7.41 % of span at tt, ss_cold and ff_hot
     - at most 2 % of span
     - 14, 44, 55, 56
   * - vtc_linearity_mismatch
     - 3.76 % of span, worst of 30 samples at tt
     - at most 2 % of span
     - 14
   * - vtc_linearity_core
     - 3.06, 1.38 and 5.70 % of span (drawn core alone)
     - at most 2 % of span
     - 14, 30, 44, 55, 56
   * - first_pulse_150 (own)
     - no first pulse at 1.50 V at ff_hot (0.32 ns at tt, 1.08 ns at ss_cold)
     - at least 0.2 ns
     - 30, 35, 44, 47, 54, 55
   * - tdc_parity (own)
     - 0.72 LSB at ss_cold (0.11 at tt, 0.04 at ff_hot)
     - at most 0.2 LSB
     - 17, 39, 43
   * - endpoint_stretch (stretch)
     - 3.25 LSB at ff_hot
     - at most 3 LSB
     - none of its own
   * - linearity_ratio (stretch)
     - 2.92 at tt and 1.11 at ff_hot
     - at least 3
     - those of vtc_linearity
