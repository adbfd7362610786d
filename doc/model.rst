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
mismatch sample, so the model holds no figure of a block of its own. The
pulse at the TDC inputs is

    PW(V, w) = (delta + tr)(V_PS) + lag_V2D(V_PS) - (tf + lag_PWM)(V_NS) + s (w - w0)

where tf is the fall of V1 and delta + tr the rise of V2 after the rise of
CKV, lag_PWM the pulse former's delay from V1 to PWM and lag_V2D its delay
from V2 to V2D, s the trim step and w0 the trim word of the vtc bench. In
sense mode both taps follow the rail V. With CAL high each term is read at
the sense-mode rail that puts its own tap (VNS for tf, VPS for tr) where the
reference puts it. Edges between the vtc bench's rail points are
interpolated linearly.

Flop k reads 1 when PW exceeds its own threshold W_k, the pulse width at
which its data, launched by PWM, reaches it before its clock, started by
V2D. The code is the count of ones clamped to 31, and OVER is flop 32. A
pulse that does not open (V2 first) reads 0, since every W_k is positive.

The trim search runs as the logic runs it, with VREF at 1.75 V: bits are
tried from the most significant down, and a bit stays when flop 16 reads 0.

2. Parameters
=============

The following table lists each parameter with the deck that gives it.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Deck
     - Taken as
   * - tf, delta + tr, lag_PWM, lag_V2D
     - vtc (19 rail points, reset word)
     - V1 fall, V2 rise, PWM rise and V2D rise after CKV; lag_PWM only
       where the first pulse reaches PWM
   * - tap voltage per volt of rail, sense and CAL mode
     - divider step
     - mean of the last 10 reads of VNS and VPS in each segment
   * - trim step s
     - trim step (1.75 V, words 0, 16, 32, 48, 63)
     - least-squares slope of PW against the word
   * - W_1 to W_32, code width
     - tdc
     - data crossing after the PWM rise (timeout run) less clock crossing
       after the V2D rise (launched run), each inside its flop
   * - stage noise, slopes, tap sensitivities
     - noise
     - Section 4
   * - unsampled stages N
     - cell netlist
     - XU instances of tdc_line

3. Figures
==========

Transition levels come from a sweep of the model over the vtc bench's rail
points in 0.1 mV steps, by the histogram method of IEEE Std 1241. The
figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``gain``
     - 30 LSB over T31 - T1; above 1 the transfer is too steep
   * - ``offset_before_lsb``
     - size of T16 - 1.75 V at the logic's reset word, in LSB
   * - ``offset_after_lsb``
     - the same at the model's searched word
   * - ``inl_lsb``, ``dnl_lsb``
     - largest INL of T1 to T31 against their least-squares line, and
       largest DNL of codes 1 to 30, in LSB of that line
   * - ``jitter_lsb``
     - rms timing noise of the code-31 transition over the TDC code width,
       an estimate from .noise (Section 4)
   * - ``searched_word``, ``trim_step_lsb``
     - result of the modelled search, and s over the code width

The signed offsets are printed in a note. An offset whose transition lies
outside the swept rails is printed as the distance to the end of the sweep,
a lower bound, and a note says so.

4. Jitter estimate
==================

ngspice has no periodic noise analysis, so jitter is estimated from .noise
runs in ``benches/noise.sp``: starved_fall on VNS, the tRISE inverter on VPS,
the first starved stage of the delta line on VNB, and a stage_n and a
stage_p of the TDC on VNB and VPB, all on the converter's divider with the
rail and VREF at 1.75 V. Each stage is held at its switching point, found by
a DC sweep of its input, and loaded as in the converter.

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
pulse's. Left out are the plain middle stage of the delta line, the clock
buffer (common to tf and delta), the launch latch and the sample tree, the
supply, the correlation of VNS and VPS on the sense string, and the noise
of each stage's own devices below its band, which moves its current for a
whole transition.
