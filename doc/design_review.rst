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
     - ramp prints ``code_175_trim0`` and ``code_175_trim63``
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
     - ramp prints ``margin_sample_ckv_ns`` and ``margin_second_edge_ns``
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
     - not built yet (trim search on the open list)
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
       after the register, so the count has a whole period. CODE then needs
       an output-delay budget in the flow.
     - logic checks in tests/test_control.py; the flow is not built yet
   * - 2
     - The trim search decides its top bits before the selected taps have
       settled after CAL changes.
     - serious
     - The search must wait for the taps to settle to 0.1 LSB at high R and
       C before its first trial and before CAL_DONE, and is to be run with
       the rail at 1.55 and 1.95 V.
     - not built yet (trim search on the open list)
   * - 3
     - The TDC mismatch bench leaves out the flops' offsets, whose setup
       times differ for rising and falling data.
     - serious
     - See the TDC section of the design notes.
     - tdc bench
