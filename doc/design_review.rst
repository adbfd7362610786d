.. ============================================================================
.. design_review.rst    review of the converter plan, with fixes and tests
.. ============================================================================

=============
Design review
=============

1. Plan review
==============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. They worked cases by hand, so every figure below
is checked by the bench named in the last column. The table lists each case,
its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With no zero-code offset, tap 16 reads 1 on every trial and 1.75 V
       reads 8 to 11 codes high.
     - serious
     - N unsampled stages ahead of tap 1, so trim zero reads at most code 14
       and full trim at least code 17 at 1.75 V.
     - ramp's trim search at every corner, row trim_inside: the searched
       words stay off 0 and 63, so tap 16 changes inside the trim range
   * - 2
     - A launch gate sends a pulse, whose tail erases about 5 taps by the
       sample.
     - serious
     - Launch latch set by PWM, cleared when CKV falls, holds a step.
     - tdc bench launches a held step; ramp reaches code 31
   * - 3
     - At ss_cold and 2.00 V the sample comes after CLK falls, so the top of
       the ramp reads 0.
     - serious
     - Stretched conversion clock CKV, one-shot sample clock, code register
       on the next rising edge.
     - ramp prints ``margin_pulse_ckv_ns`` and ``margin_second_edge_ns``
   * - 4
     - Minimum-size bypass devices carry more than the starving device.
     - serious
     - Bypass devices weak by length: a stack of four 8 um devices.
     - vtc prints ``bypass_share_n_pct`` and ``bypass_share_p_pct``
   * - 5
     - A TDC stage of two starved inverters is 85 to 100 ps, not one LSB.
     - serious
     - Every inverter output is sampled; stages alternate NMOS and PMOS
       starving; the logic inverts the odd taps.
     - tdc bench ``lsb_ps`` and ``dnl_lsb``
   * - 6
     - Power near 1.0 mW from a sample clock firing twice a period and logic
       that the bench did not count.
     - serious
     - One-shot sample clock. The logic's gate-level netlist is to be run in
       the power bench.
     - power bench; the logic share is on the open list
   * - 7
     - The longest run was budgeted at 15 minutes; a conversion costs 15 to
       25 s of one thread.
     - serious
     - Cost measured first; ramp and droop run as parallel one-thread
       segments.
     - ramp prints ``cpu_s_per_conversion``; CI prints its wall time
   * - 8
     - A TDC biased at the VTC's mid-scale overdrive leaves a gain error of
       +27 % at ss_cold and -22 % at ff_hot.
     - minor
     - VNB and VPB placed below that overdrive; a gain trim if the end-point
       error exceeds 4 LSB.
     - ramp ``endpoint_lsb`` at ss_cold and ff_hot
   * - 9
     - A plain-inverter trim load drifts against the LSB by 1.41 over the
       corners.
     - serious
     - The trimmed stages are starved from VNB and VPB.
     - ramp trim codes at every corner
   * - 10
     - A 9 kohm tap-select gate lets the clock kick the starving gates.
     - minor
     - Gates under 1 kohm and a MIM on VNS and VPS.
     - vtc ``linearity_pct`` at ss_cold
   * - 11
     - TRIM changing on the edge that starts a conversion corrupts it.
     - serious
     - TRIM changes only on conversions that the search discards.
     - CAL_WAIT of 5 conversions from the divider step bench at high R and
       C (design notes 40); the rail ramp searches with the rail at 1.55
       and 1.95 V at every corner (row trim_agreement)
   * - 12
     - The vtc bench loaded PWM with one TDC stage.
     - minor
     - PWM is loaded with a copy of the launch latch and sample gate.
     - vtc bench netlist

2. Second review
================

Three further cases were found by reading the plan. The table gives how each
stands.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ones count between the flops and the code register gets about
       2.3 ns at ss_cold and can capture a half-settled sum.
     - serious
     - The thermometer is registered on the rising CLK edge and counted
       after the register, with CODE given an output-delay budget of half a
       period in the flow. The taps are sorted in groups of eight ahead of
       the register, in the time left after T settles, to fit the count
       into that budget (design notes 63 to 65).
     - logic checks in tests/test_control.py and the logic bench; the
       flow's rows logic_setup_slack and logic_hold_slack
   * - 2
     - The trim search decides its top bits before the selected taps have
       settled after CAL changes.
     - serious
     - The search must wait for the taps to settle to 0.1 LSB at high R and
       C before its first trial and before CAL_DONE, and is to be run with
       the rail at 1.55 and 1.95 V.
     - CAL_WAIT of 5 conversions from the divider step bench at high R and
       C (design notes 40); the rail ramp searches with the rail at 1.55
       and 1.95 V at every corner (row trim_agreement)
   * - 3
     - The TDC mismatch bench leaves out the flops' offsets, whose setup
       times differ for rising and falling data.
     - serious
     - See the TDC section of the design notes.
     - tdc bench

3. Review of the first build
============================

The first transistor build met its function at tt, but its transfer folded
at ss_cold and ff_hot. Its netlists, benches and open list were read as a
design review, and the revised plan was checked again by hand. The table
gives each case, the fix that was built and the bench figure or test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four different starving devices in the VTC, the delta line and the
       TDC. The gain ratio was 2.4 at ss_cold and 0.43 at ff_hot.
     - serious
     - One unit finger per polarity everywhere: nfet_01v8 1/1 um and
       pfet_01v8_lvt 1/0.5 um, repeated as instances.
     - vtc ``gain_ratio`` at every corner (project row ``gain_ratio``)
   * - R2
     - The TDC PMOS bias sat on the wrong side of the tracking rule.
     - serious
     - VNB and VPB taken from the bias string at about 0.7 to 0.85 of the
       VTC's mid-scale overdrive.
     - vtc ``gain_ratio``; kit device bench prints Vt and current
   * - R3
     - MIM loads on V1 and V2 follow the capacitor corner, the TDC's MOS
       loads do not.
     - serious
     - MOS gate loads of the TDC's oxide on V1 and V2.
     - vtc ``gain_ratio`` at ss_cold and ff_hot
   * - R4
     - The transfer folds out of range at both ends.
     - serious
     - Launch only while V2 is low; exactly one sample a conversion, with a
       timeout edge.
     - ramp over-range points (project rows ``over_range_low`` and
       ``over_range_high``)
   * - R5
     - The flops need more setup for falling data, so odd and even codes
       alternate in width.
     - serious
     - Every flop sees a rising edge through one inverter, with a matched
       delay in the clock of the inverted taps.
     - tdc ``parity_error_lsb`` (project row ``tdc_parity``)
   * - R6
     - The TDC's missing-code count could fail only on an exact tie.
     - serious
     - A code under 0.1 LSB counts as missing; flop offsets included.
     - tdc ``missing_codes``; unit tests of ``bucvtc.tdc_codes``
   * - R7
     - A conversion with no sample repeated the last code.
     - serious
     - Each conversion counts its sample edges; anything but one is an
       error.
     - ramp, droop; unit tests of the sample count
   * - R8
     - The power row passed with the logic left out.
     - serious
     - The logic as the routed netlist of its OpenROAD flow, read by Yosys
       into kit cells, in the power bench, power printed by block.
     - power ``total_mw`` and one figure a block
   * - R9
     - The vtc bench used the wrong trim word and loads, and could not see
       V2 rising first.
     - serious
     - The TDC as its load, the logic's reset word, tf and tr measured with
       an order check.
     - vtc bench; unit tests of ``vtc_post``
   * - R10
     - The ramp's second-edge margin took the last fall of PWM.
     - minor
     - Each edge measured explicitly, the second pulse by the restores of
       V1 and V2 (design notes 28); a missing one fails.
     - ramp margin figures
   * - P1
     - A late timeout sample reaches the flops while the line clears.
     - serious
     - Timeout at least 1.2 ns ahead of CKV's fall; the line clears only
       after the sample has reached the far end of the tree.
     - tdc timeout margin; ramp at 2.30 V
   * - P2
     - Switching VNS between sense and reference taps settles too slowly
       for the search.
     - serious
     - CAL switches the top of the sense string from VSENSE to VREF.
     - divider step bench; ramp search at 1.55 and 1.95 V (project row
       ``trim_agreement``)
   * - P3
     - CI with searches in both command benches ran 42 to 70 minutes.
     - serious
     - Budget in conversions; droop at the reset word; conversion counts
       printed.
     - CI wall time in the README; conversions printed by the ramp,
       droop and power benches
   * - P4
     - A twin line costs 0.17 mW; an inverter alone leaves parity error.
     - serious
     - Inverter before the falling taps and a matched clock delay.
     - tdc ``parity_error_lsb``; power
   * - P5
     - A logic that still inverts odd taps reads every code as 15 or 16.
     - minor
     - The logic inverts no tap.
     - logic tests in tests/test_control.py; ramp
   * - P6
     - The datasheet named no wait after power-up before a search, nor that
       the word holds only at the searched supply.
     - serious
     - Datasheet Section 12 gives both.
     - bias tap time constants and sensitivity (Section 12)
