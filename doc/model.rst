.. ============================================================================
.. model.rst    Python model of the converter: equations, parameters, figures
.. ============================================================================

=============================
Python model of the converter
=============================

1. Transfer
===========

The model (``bucvtc/model.py``) follows one conversion from the rail to the
code. Every parameter is read from a block deck run at the same corner and
mismatch sample, in the same command, so the model holds no figure of a
block of its own. The pulse at the TDC inputs is

    PW(V, w) = (delta + tr)(V_PS) + lag_V2D(V_PS) - (tf + lag_PWM)(V_NS) + s (w - w0)

where tf is the fall of V1 and delta + tr the rise of V2 after the rise of
CKV, lag_PWM the pulse former's delay from V1 to PWM and lag_V2D its delay
from V2 to V2D, s the trim step and w0 the trim word of the vtc edges
deck. In sense mode both taps follow the rail V. With CAL high each term is
read at the sense-mode rail that puts its own tap (VNS for tf, VPS for tr)
where the reference puts it. Edges between the deck's rail points are
interpolated linearly.

Flop k reads 1 when PW exceeds its own threshold W_k, the pulse width at
which its data, launched by PWM, reaches it before its clock, started by
V2D. The code is the count of ones clamped to 31, and OVER is flop 32. A
pulse that does not open (V2 first) reads 0, since every W_k is positive.

The trim search runs as the logic runs it, with VREF at 1.75 V: bits are
tried from the most significant down, and a bit stays when flop 16 reads 0.

2. Parameters
=============

The following table lists each parameter with the deck that gives it. The
decks are short so that the rail ramp can run them beside its trim search
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Deck
     - Taken as
   * - tf, delta + tr, lag_PWM, lag_V2D
     - vtc edges (11 rail points, 1.50 to 2.00 V, reset word)
     - V1 fall, V2 rise, PWM rise and V2D rise after CKV; lag_PWM only
       where the first pulse reaches PWM
   * - tap voltage per volt of rail, sense and CAL mode
     - divider taps (operating points)
     - VNS and VPS at 1.50 and 2.00 V with CAL low, and with CAL high and
       VREF at 1.75 V
   * - trim step s
     - trim step (1.75 V, words 0, 16, 32, 48, 63)
     - least-squares slope of PW against the word
   * - W_1 to W_32, code width
     - tdc thresholds (a launch run and a sample run of the tdc bench's
       circuit)
     - data crossing after the PWM rise less clock crossing after the V2D
       rise, each inside its flop
   * - stage noise, slopes, tap sensitivities
     - noise
     - Section 4
   * - unsampled stages N
     - cell netlist
     - XU instances of tdc_line

The vtc edges and trim step decks share one front end: the divider, the
VTC core and the TDC's launch, sample and clear gates, with the line
resets on CKV and CKVB as lumped capacitors. The tdc thresholds deck checks
that every flop sees its data before the timeout samples the launch run,
that the sample run samples once, and that the launch latch stays clear
there.

3. Figures
==========

Transition levels come from a sweep of the model over the rail points of
the vtc edges deck in 0.1 mV steps, by the histogram method of IEEE Std
1241. The figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Definition
   * - ``gain``
     - 30 LSB over T31 - T1; above 1 the transfer is too steep
   * - ``offset_before_lsb``, ``offset_before_signed_lsb``
     - T16 - 1.75 V at the logic's reset word, in LSB, as a size and with
       its sign
   * - ``offset_after_lsb``, ``offset_after_signed_lsb``
     - the same at the model's searched word
   * - ``inl_lsb``, ``dnl_lsb``
     - largest INL of T1 to T31 against their least-squares line, and
       largest DNL of codes 1 to 30, in LSB of that line
   * - ``jitter_lsb``
     - rms timing noise of the code-31 transition over the code width of the
       noise deck's short TDC line, an estimate from .noise (Section 4)
   * - ``searched_word``, ``trim_step_lsb``, ``lsb_ps``
     - result of the modelled search, s over the code width, and the mean
       code width

An offset whose transition lies outside the swept rails is printed as the
distance to the end of the sweep, a lower bound, and a note says so.

The benches that run the model are listed in the following table. Every
figure they print is named as the model's, and each bench prints the
processor time of its block decks as a note.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Bench
     - Decks
     - Figures
   * - ramp
     - vtc edges, tdc thresholds, divider taps, trim step, beside the
       search
     - the transfer figures with the prefix ``model_``, and the INL
       comparison below
   * - model_noise
     - noise
     - ``jitter_lsb`` and its parts
   * - model
     - all five
     - every figure, for ``make model-corners``
   * - model_transfer
     - the four transfer decks
     - the transfer figures, for ``make model-mismatch``

The ramp compares the model's INL with the transistors' code by code at the
word that the transistors searched. The model is run over the ramp's own
rails, so its levels carry the same rounding to the ramp step (half an
LSB) as the transistors' levels, and ``model_inl_agreement_lsb`` is the
largest difference of the two INL profiles. Because of that rounding a
level that falls on the other side of a ramp point moves the figure by
half an LSB. ``model_inl_fine_agreement_lsb`` compares the INL of the
model's own 0.1 mV sweep instead, and holds the transistors' rounding of up
to a quarter LSB. Both profiles are printed as notes.

The records too long for CI run the model alone. ``make model-corners``
runs the model bench at every corner, and ``make model-mismatch`` the
model_transfer bench over 30 mismatch samples at tt. Each writes its table
under ``doc/``, naming its generator in its first lines, for the datasheet,
and ``--tables`` rewrites a table from the runs already made. Their last
runs took 462 s and 2477 s of processor time, about 6 and 37 minutes on two
cores.

4. Jitter estimate
==================

ngspice has no periodic noise analysis, so jitter is estimated from .noise
runs in ``benches/noise.sp``: starved_fall on VNS, the tRISE inverter on VPS,
the first starved stage of the delta line on VNB, and a stage_n and a
stage_p of the TDC on VNB and VPB, all on the converter's divider with the
rail and VREF at 1.75 V. Each stage is held at its switching point, found by
a DC sweep of its input, and loaded as in the converter. The divider's
poly resistors are the kit's res_high_po, and a tap whose density at the
bottom of the sweep lies under 2 nV/sqrt(Hz) fails the bench, since it
means that the resistors make no noise.

For each stage the output noise is integrated from 1/(2 pi^2 t) to 20 GHz,
where t is the stage's delay in a transient of the same deck, and divided
by the output slope at half supply in that transient. Above that frequency
the output noise of the held stage, over the slope, equals the charge noise
that the stage's current integrates during one transition of length t.
The divider taps' noise below that frequency is taken separately, from
10 kHz, and multiplied by the stage delay's sensitivity to its tap, which a
second transient with both string tops 20 mV higher gives.

The code-31 transition moves with tf, tr and delta and with the delay of
the N + 31 line stages ahead of tap 31. The fast parts of different stages
add as variances. The slow part of VNB moves the two starved delta stages
and every stage_n together, and the line's share subtracts from the
pulse's. The result is given in code widths of a short line of TDC stages
in the same deck (two stage pairs, taps loaded as in the line). Left out
are the plain middle stage of the delta line, the clock buffer (common to
tf and delta), the launch latch and the sample tree, the supply, the
correlation of VNS and VPS on the sense string, and the noise of each
stage's own devices below its band, which moves its current for a whole
transition.

5. Planted fault
================

The model's planted circuit fault leaves the tRISE inverter with one of its
two starving PMOS fingers. V2 then charges on about half the current, and
the model_noise bench at tt reads a jitter of 0.143 LSB rms (0.140 LSB from
tr) against 0.059 LSB without it, so the model_jitter row (at most 0.1 LSB)
fails. The row runs the noise deck alone, which cuts the tRISE inverter
from the rise_path netlist at run time.
