.. ============================================================================
.. design_notes.rst    design failures met, with cause and fix
.. ============================================================================

============
Design notes
============

Each note gives what failed, its cause and the fix. Figures are from
schematic simulations at the corner named.

1. Kit models refused the first deck
====================================

A scratch deck with ``.param wn ln wp lp`` stopped with ``Undefined
parameter [swx_nrds]``. Parameters of those names shadow the kit's own inside
its device subcircuits. Deck parameters now carry names of their own
(``w_na2`` and the like).

2. Long PMOS devices hardly conduct
===================================

The PMOS-starved delta stage (10/0.5 um at VPB 0.70 V) took 6 ns to rise, and
the tRISE inverter (8/1 um) never reached mid-swing. ``pfet_01v8`` has
``|Vt|`` of 0.55 V at L = 0.15 um but 0.88 V at 0.25 um and 0.95 to 1.0 V at
0.5 um and longer (tt), so a long device has almost no overdrive. Every
starving PMOS is now a short device: the tRISE starving device is a stack of
two 3/0.15 um devices, the delta stage 2/0.15 um, the TDC stage 15/0.18 um.

3. Conversion window closed after 1 ns
======================================

With six inverters of L = 1.5 um the clock stretcher delayed CLK by about
6 ns, so CKV was low for only 1 ns of each period. The stretcher inverters
are now L = 0.6 um, giving CKV high from the edge to 7.5 ns at tt.

4. Trim load swamped the delta line
===================================

Unit MOS capacitors of 0.42/0.5 um (about 2 fF) on a 15 uA starved node made
one trim unit about 100 ps and the trimmed stage 5 ns. The trimmed stages now
run about 75 uA and the unit capacitor is 0.42/0.15 um. The trim step at tt is
0.31 LSB and full trim spans 20 codes.

5. Tap ratios and linearity
===========================

With the sense taps at 0.60 and 0.22 of the rail the pulse width bowed by
3.1 % of span at tt. The fall side's curvature was not matched by the rise
side. The taps are now 0.70 (VNS) and 0.36 (VPS), which gives 0.70 % at tt.
At ss_cold the PMOS side is close to cut-off at the top of the range and the
bow grows to 14 %, at ff_hot to 5 %. These corners are first attempts and
are on the open list.

6. Gain of the VTC against the TDC LSB
======================================

The first whole-converter ramp at tt read codes 18.75 mV wide on average and
1.75 V read code 22. The TDC LSB (53 ps) exceeded the VTC's 2.8 ps/mV times
12.5 mV. VNB and VPB were moved to 1.05 V and 0.42 V, and the starved loads
grew from 40 to 57 fF. The ramp at tt then reads a 12.5 mV average code
width within 1 %, with 16 unsampled stages and a trim reset value of 38
(note 9).

7. Flop setup depends on the data edge
======================================

The tdc bench found that ``sky130_fd_sc_hd__dfxtp_1`` needs about 85 ps more
setup for a falling D than for a rising D at tt (33 ps at ss_cold, 62 ps at
ff_hot). Odd taps fall when passed and even taps rise, so taken in line
order neighbouring flops decide out of order and 16 codes have negative
width. The logic counts ones after a register, so bubbles do not reach the
code, and the converter's code widths are the gaps between the sorted
decision times. These alternate between about 0.5 and 1.5 LSB at tt. The
tdc bench prints both the count-based figures (``dnl_lsb``,
``missing_codes``) and the line-order ones (``dnl_order_lsb``,
``missing_codes_order``). A fix that gives every flop the same data edge with
matched delay is not built yet and is on the open list.

8. The line took 6.6 ns to clear
================================

Clearing the TDC through each stage's unstarved device fought the starving
current, about 160 ps a stage. Each stage now has a reset device on CKV (or
CKVB) that clears it in parallel, in 0.3 ns.

9. First segment read a stale code
==================================

The first ramp segment read code 14 for its first four conversions at 1.50 V,
then 0. The first pulse was then about 0.25 ns wide, too short to set the
launch latch, so no sample was taken and the flops kept their start-up word.
Four more unsampled stages (N = 16) and a trim reset of 38 widen every first
pulse by about 0.2 ns. The ramp at tt then reads 0 from 1.50 V.

10. The line reset fought the starved stages
============================================

After VNB and VPB were moved for gain, the tdc bench at ss_cold saw taps 15
to 32 still set 1 ns after CKV fell. The reset devices (0.84 um PMOS, 0.42 um
NMOS) were no stronger than the starving current they had to overcome. They
are now 2 um and 1.5 um, and the CKV and CKVB drivers in vtc_core were
tripled to carry them. The line clears in 0.15 ns at ss_cold.

11. No sample at the top of the range at ss_cold
================================================

At ss_cold and 2.00 V the first pulse still lasts when CKV falls (it ends
0.9 ns after it), so the one-shot sample clock never fires and the code
register keeps the previous word. The cause is the slow PMOS side at ss_cold
(note 5). It is on the open list.

12. The transfer folds at ss_cold and ff_hot
============================================

The ramp at ss_cold read code 31 at 1.75 V with trim 0 and code 6 with trim
63, and ff_hot read 28 and 8, the reverse of tt (4 and 24). The VTC gain is
2.4 times the TDC LSB at ss_cold and 0.43 times at ff_hot, the first pulse is
clipped by CKV at the top of the range at ss_cold, and at ff_hot tf exceeds
delta + tr at the low end. The converter is first-cut at tt only. Balancing
the two starved sides over the corners, with the gain trim of the plan, is
the next design step; the rows are on the open list.

13. Tap-select gates slowed a rail step
=======================================

The droop bench at tt first read the 25 MHz sine's trough 2 LSB above the DC
code at 1.65 V. A divider step run showed VNS 9 % short of its final change
2 ns after a rail step: the 4 um tap-select PMOS against the 0.5 pF on VNS.
The gates passing VN and VP are now 12 um on the side that conducts, VNS is
within 1.2 % after 2 ns, and the sine error at tt is 0 LSB.

14. Matched starving devices cost linearity at tt
=================================================

With one NMOS unit finger (nfet_01v8 1/1 um) and one PMOS unit finger
(pfet_01v8_lvt 1/0.5 um) in the VTC, the delta line and the TDC, the vtc
bench at tt read 4.47 % of span with the sense taps at 36/50 and 22/50 of
the rail, 3.55 % with the taps at 45/50 and 18/50, and 3.72 % once the
delta line was starved by NMOS only. ss_cold read 1.67 % and then 1.45 %.
The lvt PMOS current moves from 0.55 to 1.5 times its tt value between
ss_cold and ff_hot (kit device bench: 18, 34 and 52 uA/um at VPS), while
the 1 um NMOS hardly moves (78 to 86 uA/um at VNS). The tr curvature that
cancels the tf curvature at one corner is then wrong at the others. A DC
model built from the kit bench currents matched the simulated tt figure
(4.6 % against 4.47 %) and found no tap pair under about 3 % at every
corner within the offset and window limits. These are the three recorded
attempts of the vtc_linearity row on the matched devices. The earlier
0.61 % at tt came from a short standard-Vt PMOS stack whose curvature
matched the NMOS at tt only, and from the bench faults of the design
review (trim word, loads).

15. A PMOS-starved delta stage tracked tr the wrong way
=======================================================

A delta stage starved from VPB shrank delta at ff_hot and grew it at
ss_cold, in the same direction as tr, so the first pulse closed at the low
end at ff_hot and ran to 6.25 ns at ss_cold. Both delta stages are now
starved from VNB, with one long-channel inverter between them. The trim
step then follows only the NMOS half of the TDC LSB.

16. The gain ratio at ff_hot
============================

With VNB at 40/50 and VPB at 24/50 of VREF (beta 0.83 and 0.75 at tt), the
vtc bench gave a gain ratio of 0.995 at tt, 0.911 at ss_cold and 1.150 at
ff_hot, just past the 15 % band. Earlier attempts gave 0.42 at tt (first
matched build) and 0.992, 0.912 and no pulse at ff_hot (second). The gain
trim of the architecture's gain-tracking section is the next step.

17. The TDC must see a rising edge at every flop
================================================

An inverter between each falling tap and its flop, a dummy inverter on each
rising tap and a matched delay in the clock of the inverted flops give every
flop the same data edge. A tap inverter copied from the flop's own input
(hvt, 0.42 um pull-up) took 101 ps, about 2 LSB, on the slow starved fall of
a tap. A 1 um pfet_01v8 pull-up brought it to 46 to 49 ps. The odd clock
branch is delayed by a narrow pull-down in its driver, because an inv_1
against an inv_2 gave 52 ps where 46 were needed. The parity error is
0.11 LSB at tt with the matched stages but 0.72 LSB at ss_cold. An earlier
reading of a 15 ps tap inverter at ss_cold was wrong, since the tdc bench
prints 60.6 ps there. Note 38 splits the error into its causes.

18. Clock leaves and flop offsets
=================================

With inv_2 clock leaves the flop clock edges were about 150 ps, and each
flop's own clock inverter spread the inner clock by 26 to 46 ps under
mismatch. Two of 30 mismatch samples had a missing code. inv_4 leaves and
branch drivers cut the spread to 16 to 27 ps and the misses to zero.

19. The line did not clear from the stage_n resets alone
========================================================

Resetting only the stage_n outputs left taps 18 to 32 set at a VNB of
1.40 V. Both stage types now have a reset, which clears the line in about
0.5 ns and lowered the TDC current.

20. A deck with its own control section ran twice
=================================================

A whole-converter deck with ``.control ... run`` under ``ngspice -b`` ran
the transient twice, so every command-bench run cost double. These decks now
run without ``-b`` and quit at the end of the control block. The power bench
with the gate-level logic stopped on a clock edge with "timestep too small"
under trapezoidal integration, and the divider step bench did the same at
ss_cold with CAL high. Both use Gear integration.

21. A stale code below range
============================

At 1.40 V the first-build TDC took no sample, so its flops kept their
start-up word and read 15. The whole-converter benches now count the sample
edges of every conversion, and anything but one edge is an error.

22. The clock stretcher grew with the drawn wiring
==================================================

The six long-channel inverters that delay CLK by about 1.5 ns in the
schematic delayed it by about 3.3 ns in the extracted core, because a few
femtofarads of wiring on each slow node nearly double its load. CKV was
then low for only 1.7 ns, V2 and V1 were not restored before the next edge,
and the second XNOR pulse ran into the next conversion. The stretcher now
has four stages (CKV high 7.2 ns at tt, extracted). V1 is restored by a
4 um PMOS, and V2 by a 4 um NMOS of its own on the inverse of CKV, so V2 no
longer waits for the delta line to clear.

23. Wider resets in the delta line widened the pulse
====================================================

A first try restored V2 through a 4 um tRISE pull-down (Nb1) and the delta
line through 4 um resets. The vtc bench at tt then read 7.3 % of span and
pulses 2.4 ns wider: Nb1 stays on while DL falls and fights the starved
pull-up of V2, and the reset PMOS of DL fights its starved pull-down while
the long-channel inverter before it rises slowly. Nb1 and the delta-line
resets are back at their first sizes, and V2 has a separate reset device
that is off while CKV is high. The tt figure is then 4.55 % on the extracted
core.

24. The drawn trim array lengthens delta
========================================

On the extracted core the pulse at 1.55 V is about 1.9 ns wider at tt than
on the schematic. The trim switches of DA and DL sit in rows of their own,
so DA and DL carry long tracks, the spine and about 12 fF of coupling to
each other. At ss_cold the first pulse at 2.00 V then outlasts CKV. A floor
plan with the trim array beside the delta line, or fewer units, is the next
layout step.

25. The drawn wiring doubled the delay of the middle delta stage
=================================================================

With the first floor plan the extracted core took 1.84 ns from the fall of
DA to the rise of DB at tt against 0.97 ns on the schematic (vtc_core bench,
probes on DA, DB and DL): the 0.42/0.8 um pull-up that made this stage slow
on purpose charged 7 to 10 fF of DB wiring on top of two gates. Its fixed
delay then depended on the drawing more than on the devices. The pull-up is
now a plain device, sized on the extracted core by the searched trim words
of the rail ramp: with 0.5/0.15 um the search at ss_cold ended at word 0
(tt 28, ff_hot 44); with 0.62/0.15 um it reads 7 at ss_cold, 40 at tt and 50 at
ff_hot. DB is drawn beside the last driver.

26. Wiring on the trim plates outweighed bit 0
==============================================

The first floor plan put the trim switches and their capacitors in rows of
their own, joined net by net through met3 columns left of the rows. Magic's
extraction gave 19 to 31 fF on every plate, 66 fF on DA and DL and 40 to
52 fF on the starved source nodes, against 0.55 fF for one unit capacitor,
so the trim word had no binary weights and its range was set by wiring.
Columns placed where they add the least track cut this to 3 to 9 fF a
plate and 33 and 38 fF on DA and DL. Bits 1 to 5 are now two halves, each
with its own capacitor, and each capacitor sits beside its switch on one
body tap with the plate joined in li above the diffusion, so a plate has no
met1, track or column: 0.5 fF for bit 0 up to 1.9 fF for a half of bit 5,
and 29 and 34 fF on DA and DL.
With the plates no longer wired, one trim step is 7.6 ps at tt (vtc_core
bench at words 38 and 22), 0.16 LSB, under the 0.3 to 0.5 LSB of the
architecture's budget, and the 63 steps span about 10 LSB against the 18 of
that budget. The searched words still stay inside the range at the three
corners (note 25), with 7 steps to spare at ss_cold.

27. Loads sized with the drawn wiring
=====================================

V1 and V2 each carry about 21 fF of drawn wiring. The XNOR's input nets V1B
and V2B carry 11 to 13 fF, which stretched the lag from the fall of V1 to
the rise of PWM from 0.49 ns (schematic) to 1.05 ns (extracted). The input
inverters are three times and the AOI devices twice their first size,
about 6 fF more on each starved node, and the lag is 0.66 ns. The MOS loads
were first shortened so that each node kept its schematic total; the gain
is then set as in note 29.

28. The second pulse no longer reaches PWM
==========================================

Once V2 had its own reset on the inverse of CKV, V1 and V2 are restored
within a few tens of picoseconds of each other, and the second XNOR pulse is
too narrow to cross half the supply at PWM. The ramp's margin run then
failed its measure of the second fall of PWM at tt. The second pulse is now
judged by its own two edges, the restore of V1 and of V2, each measured
explicitly; the margin is the time from the later one to the next clock
edge.

29. The vtc bench's replica stages ran fast
===========================================

The vtc bench took the TDC LSB from eight replica stages with the tap
inverters and D loads of the line but without its wire estimates (2 fF a
tap, 1 fF a tap inverter output) or the flop behind each odd tap's
inverter. It read 40.7 ps at tt where the tdc bench reads 47.9 ps, so its
gain ratio of 1.01 stood against 0.87 codes per LSB fitted to the rail
ramp's transition levels (0.83 at ss_cold and 0.98 at ff_hot), and the ramp
missed its end-point stretch by 3.75 LSB. The replica taps now carry the
line's wire estimates and the odd taps' flop load (48.3 ps at tt), and the
starved nodes' MOS loads are 15 % larger (V1 about 170 fF, V2 about 147 fF
with wiring): the vtc bench then reads a gain ratio of 0.97 at tt and 0.92
at ss_cold on the extracted core, and the rail ramp's fitted gain at tt
comes within 2 LSB of the end points (end-point error 1.75 LSB).

30. No first pulse at 1.50 V at ff_hot
======================================

At ff_hot with the reset trim word, the vtc bench on the extracted core sees
V2 rise 17 ps before V1 falls at 1.50 V, and a pulse of 84 ps at PWM at
1.55 V, so it prints no figure at that corner. The rail ramp at ff_hot
still searches a word inside the range and reads code 0 at 1.50 V. The
smallest first pulse of the budget (0.2 ns at 1.50 V with the searched word)
is therefore missed at ff_hot, while ss_cold has 1.1 ns there. The spread
points at the offset between the launch and the sample path of the TDC,
which moves with the corner against the 16 unsampled stages; this was not
measured apart.

31. Crossing corners
====================

``make crossings`` runs the short block benches at ss 0 C 1.71 V (the
sign-off corner ss_cold), ff 100 C 1.71 V with low R and C (ff_hot_low), ss
0 C 1.71 V with low R and C (ss_rc_low) and ff 100 C 1.89 V with high R and
C (ff_rc_high), corners in benches/crossings.toml. The figures below come
from its run on commit a7898d1, drawn core extracted, reset word 48.

- vtc: ss_cold 1.62 % of span, gain ratio 0.92, first pulse at 1.50 V
  1.08 ns. ff_hot_low 3.48 %, 0.97, 0.47 ns. ss_rc_low 1.71 %, 0.93,
  1.06 ns. ff_rc_high 6.70 %, 1.11, and no first pulse at 1.50 V (note 30).
- tdc (the tdc bench holds no part of the core): parity error 0.72 LSB at
  ss_cold, 0.16 at ff_hot_low, 0.72 at ss_rc_low and 0.04 at ff_rc_high,
  against 0.2.
- divider_step: runs at all four corners once its integration was mended
  (note 37). The taps settle to 0.1 LSB within 5 conversions at ff_rc_high
  (note 40).

The linearity misses at the fast corners, the missing first pulse at
ff_rc_high and the tdc parity at the slow corners are the faults of notes
14, 30 and 38, and stay open in signoff/pending.

32. The reset trim word lay below the searched words
====================================================

On the extracted core the rail ramp searched the words 7 (ss_cold), 40 (tt)
and 50 (ff_hot), while the logic reset to 38. At tt the vtc bench, which
runs at the reset word, then saw V1 and V2 cross near 0.8 V at 1.50 V, both
edges slow at the low rail (about 0.4 V/ns), and the XNOR gave no pulse, so
the bench printed no figure at tt; 19 of 30 mismatch samples did the same.
The reset word is now 48, between the tt and ff_hot words: the vtc bench at
tt reads a first pulse of 0.32 ns at 1.50 V, 3.27 % of span and a gain ratio
of 0.97. At ff_hot it still finds no pulse at 1.50 V (note 30).

33. Rows still missed and their attempts
========================================

Figures from the whole CI run of commit 76c5479 (extracted core, schematic
divider and TDC) unless a note says otherwise.

- vtc_linearity and vtc_linearity_core: three recorded attempts on the
  matched devices (note 14); with the drawn core 3.27 % (vtc bench) and
  3.06 % (vtc_core bench) at tt. No further attempt was made on the
  extracted core. At ff_hot the vtc bench reads 7.43 % (note 35), where the
  pulse at 1.55 V is only 0.23 ns wide.
- inl (tt only): 1.20, 1.22 and 1.20 LSB in three rail-ramp runs with the
  drawn core (notes 25 and 29 and the CI run). None of them was a change
  aimed at INL; it follows the VTC's own curvature, so fewer than three
  attempts are recorded for this row.
- power: 1.30 mW at tt (tdc 0.80, vtc_core 0.32, logic 0.13, divider
  0.05 mW). No attempt at the power was made in this build.
- tdc_parity: two attempts (notes 17 and 39), 0.72 LSB at ss_cold with
  the committed design. A third was not made.
- gain_ratio: met at every corner once the vtc bench kept its figures
  without a first pulse at 1.50 V (note 35), with 0.97 at tt, 0.92 at
  ss_cold and 1.12 at ff_hot. The gain trim of the architecture is therefore
  not built.
- first_pulse_150: no attempt yet. Note 30 gives the cause, the corner
  spread of tr - tf at the reset word.
- endpoint_stretch (3.25 LSB at ff_hot) and linearity_ratio (2.89 at tt,
  1.11 at ff_hot), stretch rows: no change aimed at either. Both follow the
  VTC's own linearity.

A waveform of the rail ramp's margin run at tt and 2.00 V (CI deck of the
run of commit 606b9f9, rerun with PWM, CKV, V1, V2 and the sample clock written out) shows one
first pulse of about 2.3 ns, one sample edge about 0.1 ns after the pulse
ends, the clear after CKV falls, and no second pulse at PWM. It also shows a
kink in the rise of V2 near 1.0 V, where the XNOR's input inverter switches,
and V1 kicked to about -0.15 V as CKV falls. Neither was measured further.

The same margin run at ss_cold and 2.00 V (CI deck of commit e1ee2e8, rerun
with the signals written out) shows one first pulse from 3.51 to 7.31 ns,
one sample edge 0.17 ns after it ends, and 1.95 ns from the end of the
pulse to the fall of CKV. V1 and V2 are restored 13 ps apart, no second
pulse follows, and the next clock edge reads code 31. V2 reaches only
1.47 V of the 1.71 V rail before its reset, since its starved rise is slow
there, and V1 again kicks to about -0.15 V at the fall of CKV. Neither was
measured further.

34. Benches queued on one ngspice slot
======================================

Each ngspice run of a command bench locked the machine-wide slot numbered by
its own index and waited there. Two benches running side by side then queued
on the same low slots while the high ones stood idle, which stretched the
whole CI run to 2964 s. A run now takes whichever slot is free, starting its
search at its own index, and waits only while every slot is held.

35. A missing pulse at 1.50 V voided the vtc figures
====================================================

The vtc bench's post script failed the whole run when the point below the
range (1.50 V) had no first pulse, so gain_ratio and vtc_linearity had no
figure at ff_hot. That point now only leaves out width_150_ns with a note,
and the project row first_pulse_150 (at least 0.2 ns, the architecture's
budget) judges it. The 2.00 V point and the points inside the range stay
strict. The vtc bench at ff_hot on the extracted core (commit 1b1bb72) then
reads a gain ratio of 1.12, 7.43 % of span and no first pulse at 1.50 V,
where V2 rises only 28 ps after V1 falls (overlap_150_ps).

36. The planted bypass fault acted on the schematic only
========================================================

The minimum_bypass fault patches starved_fall, but every bench runs the
drawn core's extraction, and the copy kept the clean drawing. Its extraction
then no longer matched the patched schematic, lost its net names, and the
vtc bench measured nothing. The fault now redraws the core in its copy
(make layout). The vtc bench on such a copy of commit 1b1bb72, with the
redrawn core extracted, reads a gain ratio of 0.41 at tt, so the fault fails
spec:gain_ratio through the bypass itself.

37. The divider step bench stopped with the extracted core
==========================================================

With the drawn core as the divider's load, the divider step bench stopped
at 126 ns (time step too small) at tt and at the four crossing corners, at
a fall of the clock with CAL high. Gear integration alone did not pass it, and neither
did a looser gmin or a shunt on every node. A limit of 100 iterations a time
point, with a finer charge tolerance, runs it through in about 100 s at tt.
A maximum step of 5 ps also passed, but took 275 s. These were runs of the
bench's tt deck of commit 1b1bb72 (extracted core) with each option set.

38. Where the parity error comes from
=====================================

The tdc bench's tap, data and clock crossings (schematic TDC, commit
1b1bb72) split the parity error into three terms. The stage_p and stage_n delays are 52.4 and 43.0 ps at tt, 93.4
and 68.2 ps at ss_cold, and 34.3 and 34.9 ps at ff_hot. The flop's input
stage is slower on the slow starved rise of an even tap than on a fast
rising D by 13, 46 and 5 ps. The tap inverter delay grows at ss_cold (42.5,
60.6 and 31.2 ps). For zero parity the odd clock branch would have to be
late by about 25 ps at tt and ff_hot but by about 2 ps at ss_cold, so a
fixed gate delay cannot serve all three corners.

39. Tap receivers alone did not hold the parity at ss_cold
==========================================================

A receiver with a low switching point (nfet 1 um, pfet 0.42 um) on each
rising tap, followed by a tap inverter, gave every flop a gate-driven rising
D, with the matching gate delay moved into the even clock branch. Copies of
the tdc bench, running only the timeout conversion that the parity figure
uses, read 0.29 LSB at tt and 0.40 LSB at ss_cold, against 0.11 and 0.72
before. ff_hot was not run. The stage_p excess and the faster growth of the
even path towards ss_cold remain, and tt now missed the 0.2 LSB limit, so
the change was withdrawn. This is the second attempt on the tdc_parity row.
A correction must follow half the stage_p to stage_n difference as well as
the flop's slope penalty.

40. The search waited too little at high R and C
================================================

The search's wait after each change of CAL was 4 conversions, from the
divider step bench with the schematic core as the divider's load. With the
extracted core the bench at ff 100 C 1.89 V with high R and C (make
crossings on commit a7898d1) reads 5
conversions for both taps to settle to 0.1 LSB (4 at tt), set by the step
down to a 1.50 V rail. CAL_WAIT is now 5, so a search takes 22 conversions.

41. What stalls the divider step bench
======================================

The stall of note 37 was rerun on the bench's deck at ff 100 C 1.89 V with
high R and C (extracted core, commit e1ee2e8) with one option at a time.
ngspice stops at 126 ns, the clock fall, with a time step of 2.5e-23 s and
names the branch of the source that drives the CAL gates. A step that small
suggests that Newton fails at that time point whatever the step, rather
than a rejected truncation error. A limit of 100 iterations alone did not
pass it, and neither did an absolute current tolerance of 10 pA. The finer
charge tolerance (1e-16 C) alone did. CALB had come from its own source
through 1 kohm. It now comes from the converter top's inverter, as in the
product, and the stall then moves to the CAL source's branch, so the
source was not its cause. With the inverter and the committed options the
bench reads 4 conversions at tt and 5 at the high-R and C crossing, as
before. Which device of the extracted core holds the discontinuity is
still unknown.

42. The line reset fought the starving fingers
==============================================

The tdc bench drew 0.84 mW at tt. A copy of its deck with each device group
on its own supply put 1.71 pC of the 4.68 pC of a conversion into the
stage_n reset devices and 1.34 pC into the stage_p fingers, mostly while
the parallel reset fought fingers whose switches were still on. The flops
drew 0.78 pC (0.29 pC of it from the bench's alternating start word), the
sample tree 0.32 pC, the tap inverters 0.18 pC, the reset drivers 0.16 pC
and the latches 0.13 pC.

Three changes were tried on the TDC schematic, each in a copy of the tdc
bench deck at tt or with the tdc bench itself.

- A series reset gate in both stage types, with every stage cut to 3 and 8
  or to 4 and 11 fingers, read 0.47 and 0.51 mW, but the LSB grew to 80 and
  65 ps and the parity error to 0.29 and 0.30 LSB. The tap inverter, the
  D-input copy and the wire make up about half of a tap's capacitance, so
  fewer fingers slow a stage more than they save.
- A gate on the stage_n pull-down alone, with the stage_p resets following
  RSTB through an inverter so that no reset fights the fingers, read
  0.57 mW, an LSB of 45.9 ps and a parity error of 0.04 LSB at tt.
- The same with the switches cut to 2.5 and 3.5 um and the sixteen
  unsampled stages replaced by twelve with 3 and 8 fingers read 0.456 mW at
  tt (0.40 at ss_cold, 0.55 at ff_hot) with no missing codes, and a gain
  ratio of 0.99, 1.03 and 1.06 on the vtc bench.

The flops' own clocking, the sample tree, the tap inverters and the latches
draw about 0.2 mW with the line idle, so the TDC alone cannot reach the
0.25 mW that the converter's budget leaves it with this sampling scheme.
The third change also shortened the LSB at ss_cold from 81.9 to 73.1 ps
while tt stayed near 47.5 ps, so at ss_cold the VTC's pulse spans more
LSB. The rail ramp's trim search on that design (old sense taps) ended at
word 0 at ss_cold and 56 at ff_hot, so trim_inside fails at ss_cold. The
change was withdrawn. These are the three recorded attempts on the power
row. The power bench was not run on them.

43. Replica clock branches overcorrected the parity
===================================================

Each clock branch of the sample tree was given a replica of its flops' data
path on the line bias: a stage_n, a tap inverter and a flop-input copy in
the odd branch, a stage_p driving a flop-input copy in the even branch. In
the tdc bench's timeout conversion the odd clock came 55 ps late at tt and
40 ps late at ss_cold, where 27 and 19 ps were needed, so the parity error
read 1.15 and 0.57 LSB. The replica's slow-rise penalty (13 and 43 ps)
exceeded the flop's own (10 and 31 ps), so no fixed offset fitted both
corners. The change was withdrawn. This is the third attempt on the
tdc_parity row.

On the resized stages of note 42 the stage_p excess at ss_cold fell from 25
to 16 ps and the flop's slow-rise penalty from 46 to 31 ps. With the odd
branch pull-down widened from 1.5 to 1.6 um the tdc bench read a parity
error of 0.181 LSB at tt, 0.175 at ss_cold and 0.132 at ff_hot. That design
went with the withdrawn power change, so the committed TDC still reads
0.72 LSB at ss_cold.

44. Sense taps for linearity ran the ss_cold search out of range
================================================================

The vtc bench at tt (extracted core, reset word 48) shows the tf deviation
from a straight line at about 84 ps and that of tr at about 24 ps, both
curving the same way, so the pulse bows by 3.27 % of span. Moving VPS up
makes tr curve more and cancels more of tf, and moving VNS up makes tf
straighter. A sweep of the sense taps on the vtc bench gave, at tt,
ss_cold and ff_hot:

======================  =====================  =================  ====================
Taps (VNS, VPS)         Linearity (% of span)  Gain ratio         Pulse at 1.50 V (ns)
======================  =====================  =================  ====================
45/50, 18/50 (before)   3.27, 1.62, 7.43       0.97, 0.92, 1.12   0.32, 1.08, none
47/50, 20/50            1.38, 4.67, 3.05       1.07, 1.12, 1.11   0.92, 1.96, 0.49
48/50, 19/50            1.98, 1.61, 3.49       0.94, 0.95, 1.02   0.94, 1.86, 0.55
94/100, 39/100          1.74, 2.51, 3.20       1.01, 1.03, 1.08   0.87, 1.83, 0.47
======================  =====================  =================  ====================

Each step of VPS towards 0.40 of the rail helps tt and ff_hot but drives
the lvt PMOS near cut-off at ss_cold, where the bow then grows. With VNS at
94/100 and VPS at 39/100 the pulse is about 8.4 LSB wider at tt, 8.8 at
ss_cold and 9.1 at ff_hot than before, so ten more unsampled stages (N =
26) were added to keep the code at the reference. The tdc bench at ss_cold
then reads a timeout margin of 1.23 ns. The compensation capacitors were
resized for the new taps (C_top 8.0 pF, C_mid 0.40 pF), and a 100 mV step
at VSENSE then stands within 0.06 % at VNS and 0.4 % at VPS 10 ns later, as
closely as with the built taps. The divider step bench at tt read 4
conversions. The rail ramp's trim search (schematic divider and TDC,
extracted core) then ended at word 37 at tt and 48 at ff_hot, but at word 0
at ss_cold. The spread of the offset between ss_cold and ff_hot exceeds the
63 trim steps, and two more stages would push ff_hot to the top. The taps
were withdrawn. This is the fourth attempt on vtc_linearity and the first
aimed at inl and first_pulse_150.

45. A PMOS-starved fall-side clock alone cost the ss_cold window
================================================================

A delay on two lvt PMOS unit fingers from VPB ahead of starved_fall, with a
40 fF NMOS load on DA to balance it, delayed the fall of V1 by 0.80 ns at
tt, 1.68 ns at ss_cold and 0.49 ns at ff_hot, while the DA load added 0.37,
0.40 and 0.385 ns to delta (vtc bench deck with edge probes, extracted
core, reset word 48). The NMOS side barely moves with the corner, so the
first pulse at 1.50 V at ff_hot gains only about 0.43 ns per ns of tt
delay. Opening that pulse by 0.3 ns would have delayed the V1 fall, and
with it the TDC launch and timeout, by about 1.5 ns at ss_cold, past the
window. The delay was kept short and combined with the ratioed delta stage
of note 46.

46. A ratioed delta stage alone shifted every corner alike
==========================================================

A stage ahead of DA whose node falls through three NMOS unit fingers on VNB
against four lvt PMOS unit fingers on VPB, with the middle inverter skewed
high, raised the V1 to V2 separation at 1.50 V by 233 ps at tt, 196 ps at
ss_cold and 252 ps at ff_hot (vtc bench, extracted core, reset word 48).
The PMOS side conducts in its linear region for the first part of the
fall, so only part of the stage follows the PMOS current. The shift was
then nearly a constant, which the trim search would cancel while driving
the ss_cold word below 0, and the tt linearity rose to 3.67 % of span. The
stage is kept together with a short PMOS-starved fall-side clock.

47. The ss_cold trim search ran to word 63
==========================================

A fall-side clock on four VPB fingers with the ratioed stage (commit
225cba8) gave first pulses of 0.28, 0.76 and 0.23 ns at tt, ss_cold and
ff_hot on the vtc bench. The rail ramp at ss_cold then searched word 63 at
1.55 V and at 1.95 V, so trim_inside was missed, while every other ramp
row was met. The word had been estimated from the pulse at 1.50 V, but the
delay also lowered the gain at ss_cold (0.92 to 0.885), so the pulse at
1.75 V fell by 0.41 ns against 0.34 ns at 1.50 V. Five fingers and a
4/2 um driver for the fall-side clock (commit 043b2c1) put the pulse at
1.75 V at ss_cold back to 2.35 ns. A weaker driver or a long-channel
pull-down shifted the ss_cold word down further, but lowered the gain at
ss_cold to 0.86 or closed the first pulse at ff_hot to 0.196 ns.

With commit 043b2c1 the vtc bench (extracted core, reset word 48) reads a
first pulse at 1.50 V of 0.345 ns at tt, 0.839 ns at ss_cold and 0.247 ns
at ff_hot, linearity of 3.29, 1.61 and 4.58 % of span, and a gain ratio of
0.934, 0.886 and 1.073. The rail ramp's search on that core with the
logic of note 50 (schematic divider and TDC) ends at word 44 at tt, 48 at
ss_cold and 27 at ff_hot, and the whole ramp at ss_cold meets every row
it prints (function_corners 2 LSB, end points 1.25 LSB, margin from the
pulse to the fall of CKV 1.30 ns). This is the second attempt on
first_pulse_150, after note 44, and it meets the row at the reset word. At the searched word of ff_hot,
21 steps under the reset word, the pulse at 1.50 V is about 0.07 ns by the
measured trim step of 8.4 ps. That figure is an estimate and stays on the
open list. With the code pinned at 1.75 V by the search, the pulse at
1.50 V is set by the TDC's offset and the VTC's gain, not by the core's
offset.

48. The new delays cost core power
==================================

The ratioed stage (about 40 fF on DF with its PMOS and NMOS fingers) and
the fall-side clock raise the core's supply power at tt from 0.338 to
0.406 mW, measured on the vtc bench deck with the core on its own supply
over 16 conversions. No reduction of the stretcher or of the CKV and CKVB
drivers was tried, since the TDC's reset load sets their sizes.

49. A code register behind the count missed its setup at ss_cold
================================================================

Registering CODE and OVER from a count of T, so that 6 flops clock in
place of 32, lowered the logic from 135 to 92 uW at tt on a short power
deck of the logic alone (gate-level netlist as kit transistors, a rail
ramp's thermometer steps on T). The count must then settle between the
sample and the next clock edge. At ss_cold the timeout sample fires about
7.5 ns after the edge (rail ramp margin run at 2.00 V), and T reaches the
logic 0.60 ns after the sample root (tdc bench), so T settles 8.1 ns after
the edge. The count of 32 taps takes 6.8 ns in the kit's ss_100C_1v60
liberty and 5.6 ns in ss_n40C_1v76 (OpenSTA), so the code flops miss their
setup by 5.1 and 3.9 ns. The thermometer register was kept and its clock
is gated instead.

50. The logic's registers clocked on every edge
===============================================

On the same deck the thermometer flops drew 57.7 uW on the ramp and
57.1 uW with T held, and the search registers 34.7 uW with no search
running, so nearly all of it was clock. The search registers now take
their clock through one kit clock gate (dlclkp_1), open only while a
search runs or when CAL_START has just risen: 1.7 uW, and the logic
103.5 uW. Each group of four thermometer taps now has its own gate, open
only when its taps differ from the register: the flops draw 14.4 uW, the
nine gates and their compares about 17 uW, and the logic 76.8 uW. With T at
8.1 ns the compare meets the gate's setup with 0.89 ns to spare in
ss_100C_1v60 and 1.08 ns in ss_n40C_1v76. CODE settles 0.38 ns later than
before (7.74 ns at ss_100C_1v60), because the register's clock passes a
gate. The count tree, 43.5 uW, is now the largest part and is unchanged.
The power bench at tt, on a tree with this logic that also carried the
withdrawn sense taps of note 44, gives the logic 0.092 mW against 0.133 mW
before.

51. The logic's power deck stopped on a clock edge
==================================================

The logic's own power deck with T held stopped at 126 ns with "timestep
too small" under Gear integration, as the power bench had done under
trapezoidal integration. The cause was not found. The held runs stop at
122 ns and average from 11 to 111 ns. A transistor-level run of the cosim
test case with the gate-level netlist stopped in the same way and was not
completed.

52. The merged core and logic failed the whole CI run
=====================================================

The core of note 47 and the logic of note 50 were merged and run through
the whole of .ci/run on a clean clone of commit 3eec2d5. Two checks failed
there. The droop bench at ss_cold (reset word 48) read the step codes 22
23 23 23 23 21 21 19 18 16, which never cross the middle of the step, so it
gave no aperture and sine_aperture and droop_response had no figure. The
planted bypass fault left no pulse at 1.55 V at ss_cold, so the vtc bench
stopped with an error there instead of failing gain_ratio, and the fault
check failed. The cause of either was not found in the time left. Both
changes were withdrawn, the core, the logic and the open list are those of
commit e1ee2e8 again, and notes 45 to 51 stand as recorded attempts. The
same run read inl 1.34 LSB at tt, power 1.34 mW at tt (tdc 0.80, vtc_core
0.39, logic 0.09 mW) and vtc_linearity 4.58 % at ff_hot. Its log named
one more error without detail, and its report was not kept, so which row
that was is not known.

53. The whole CI run is bound by processor time
===============================================

The whole CI run of commit 0f8dea0 took 3027 s against 2202 s for commit
76c5479, with the same circuits. In it the benches filled the eight cores
for the whole run: the tdc mismatch samples ran last, beside the power
bench, and every bench then took longer on one thread than on an idle
machine (a ramp conversion 22.8 s of one thread against 18 s). Splitting
the power bench into runs side by side would therefore not shorten the
whole run. Timings of tt decks of that run, rerun three at a time on an
otherwise idle machine:

- ngspice spends 417 s of the power bench's set-up in subcircuit and
  parameter expansion before the analysis starts; the logic's kit cells
  alone take about 165 s and a whole-converter deck with the logic in d_cosim
  46 s. The expansion time grows faster than the number of devices.
- A ramp segment of 13 conversions took 244 s. A 100 ps or 50 ps largest
  time step cut that to 205 or 186 s, but moved the code at 2 or 1 of its
  13 rail points, so the step was kept at 20 ps.
- With d_cosim in the deck ngspice lowers its truncation tolerance trtol
  from 7 to 1. Keeping 7 (``set xtrtol=7``) stopped the same segment with
  "timestep too small" at 131 ns, and was not kept.
- KLU in the power deck (with Gear or with trapezoidal integration) saved
  6 to 8 % over its first 32 ns, but read the
  logic's power over conversions 1 and 2 as 0.143 and 0.147 mW against
  0.088 mW with the Sparse solver. The cause of that difference was not
  found, and the deck keeps the Sparse solver.

No change of the benches' work was made. The run time stays on the open
list with the figure of the last run.

54. A reset word at the top of the range
========================================

The first pulse at 1.50 V widens with the trim word. With the reset word at
63 instead of 48 (vtc bench, extracted core, schematic divider) it reads
0.517 ns at tt, 1.197 ns at ss_cold and 0.148 ns at ff_hot, where 48 gives
no pulse; linearity reads 3.49, 1.68 and 4.45 % of span. The row is still
missed at ff_hot, the reset word would sit at the end of the range, and
the droop bench's codes would move by about 2.7 LSB at tt, so the word
stayed at 48. This is the third attempt on first_pulse_150, after notes 44
and 47.

55. The VNS tap at 47/50 cost the tt gain
=========================================

Moving VNS from 45/50 to 47/50 of the rail gives the starving NMOS more
overdrive and straightens tf, while VPS stays at 18/50, where the lvt PMOS
still conducts at ss_cold (note 44). The compensation was sized for the new
ratio (C_top 7.7 pF, C_mid 0.35 pF): a 100 mV rail step then stands within
0.08 % at VNS and 0.04 % at VPS after 10 ns at tt, as before. The vtc bench
(extracted core, reset word 48) read, at tt, ss_cold and ff_hot:

- linearity 3.28, 1.13 and 4.33 % of span (3.27, 1.62 and 7.43 before);
- gain ratio 0.893, 0.858 and 1.008 (0.974, 0.922 and 1.118 before);
- first pulse at 1.50 V 0.657, 1.404 and 0.307 ns (0.319, 1.083 and none
  before), which meets first_pulse_150 at every corner.

The pulse at mid-scale was 3.0, 1.8 and 4.6 LSB wider, so four more
unsampled stages (N = 20) held the code at the reference. The tdc bench at
ss_cold read a timeout margin of 1.66 ns and the same parity error, 0.72
LSB; the divider step bench at tt 4 conversions; the vtc_core bench 3.07,
0.88 and 4.13 % of span. The rail ramp (schematic divider and TDC,
extracted core) searched words 35, 9 and 43. At ss_cold and ff_hot it met
every row it prints (end points 2.25 and 1.75 LSB, function 2 LSB), and
the droop bench at ss_cold met both rows with an aperture of 2.4 ns. The
planted bypass fault still failed gain_ratio at ss_cold (0.53). But at tt
the lower gain moved both ends of the transfer: end points 2.75 LSB, INL
1.15 LSB and a largest code error of 3 LSB, so function_typical (at most
2 LSB) was missed, where the committed design meets it with 2.

Raising VNB from 40/50 to 42/50 of VREF, which puts the TDC's NMOS
overdrive back at 0.83 of the VTC's, shortened the TDC LSB by only 2.7 %
at tt: the gain ratio read 0.915, 0.876 and 1.022, and since the delta
line runs on VNB as well, the first pulse at ff_hot closed again. The
change was withdrawn (branch attempt-work). It is the fourth attempt on
first_pulse_150 and the second aimed at inl.

56. VPS at 19/50 as well ran the ss_cold search to word 0
=========================================================

With VNS at 47/50, VPS at 19/50 (compensation resized, C_top 7.9 pF, C_mid
0.39 pF) makes tr curve more and cancels more of tf. The vtc bench reads
linearity 2.59, 1.35 and 3.95 % of span at tt, ss_cold and ff_hot, gain
ratio 0.976, 0.987 and 1.059 and first pulse 0.735, 1.587 and 0.363 ns.
But the pulse at ss_cold widens more than at the other corners, and the
trim search at ss_cold ended at word 0 with N = 20 (codes 19 to 22 in the
search) and with N = 24 (codes 16 to 19), where word 0 still reads above
16. More stages would push the tt and ff_hot words past 63, so VPS stays
at 18/50. This is the third attempt aimed at inl.

57. What stopped the droop bench of the merged core
===================================================

On commit e1ee2e8 the droop bench at ss_cold finds the aperture at 2.3 ns
(CI run of commit 0f8dea0), near the end of its phase window at 2.6 ns.
The fall-side clock of note 45 delays the fall of V1 by 1.68 ns at
ss_cold, which would put the aperture past the window. That fits the
step codes of note 52, which were still falling at the last phase. This is read from those figures; the merged core was not
run again.

58. Cutting the processor time of a whole CI run
================================================

The whole CI run of commit aa41b5b took 3411 s on 8 cores, over the
45 minutes. Its benches kept every core busy (note 53), so only less work
shortens it. Each change below was timed at tt against the deck it
replaces, with at most a few other runs on the machine.

- The vtc bench with a 20 ps largest time step instead of 10 ps took 40.9 s
  of one thread against 67.7 s at tt. Its figures moved by at most 0.03 % of
  span and 1 ps (linearity 3.254 against 3.272 %, gain ratio 0.9747 against
  0.9741, width_150 0.320 against 0.319 ns), so 20 ps is kept. A 40 ps step
  took 20.7 s but read a gain ratio of 0.965 and a replica LSB of 48.86 ps,
  and was dropped.
- The tdc bench with a 20 ps step took 103 s against 126 s, but its parity
  error fell from 0.114 to 0.063 LSB and its DNL from 0.096 to 0.067 LSB,
  so the line's timing was no longer resolved. The tdc bench keeps 10 ps.
- A mismatch sample of the tdc bench now runs the timeout conversion alone,
  which gives every code width, the sample-tree and the line-clear figures.
  The launched, short and unlaunched conversions check the launch latch and
  its window at each corner, and repeating them in every sample doubled the
  bench. The tdc bench at tt with its 30 samples took 1355 s of processor
  time (5.4 minutes on 8 cores); the nominal tt figures are unchanged (LSB
  47.87 ps, parity error 0.1137 LSB, no missing code in any sample).
- The power bench converts 10 conversions of the 1.55 to 1.95 V ramp after
  the discarded first one, in place of 20. Both cover the whole range.
  At tt the bench took 870 s of one thread against 1909 s for 20
  conversions on an idle machine (note 53), and read 1.31 mW in all
  (tdc 0.80, vtc_core 0.32, logic 0.14, divider 0.05 mW) against 1.30 mW.
  With the sorted-tap logic of note 65 (640 kit cells) the same deck took
  2439 s of analysis in the CI run of commit 22a2755, beside the other
  benches, and ended about ten minutes after all of them. The bench now
  runs the ramp as four parts side by side, each of three measured
  conversions, and prints the mean of the parts. Each part starts from
  reset and discards two conversions: with one discarded, three parts read
  1.49 mW (logic 0.325 mW), since each took the code register's first
  change from the reset word into its window. With two discarded the four
  parts took 844 to 893 s of analysis each at tt, beside one other run, and
  read 1.41 mW (tdc 0.80, vtc_core 0.31, logic 0.25, divider 0.05 mW). The
  first code of a part can sit one code under the last of the part below
  it, since each starts from reset, so the bench checks the codes within
  each part only.
- A logic stand-in that holds a fixed trim word with the search left out
  saved 2 % on a ramp segment (162 against 166 s) when both ran side by
  side, and read the same codes as the logic in d_cosim. That gain did not
  pay for a second model of the logic, so it was not kept. With a 100 ps
  step the same stand-in read three codes one low.
- Four ramp segments instead of seven would save about 230 s of processor
  time a corner, since each segment deck spends about 60 s of one thread on
  netlist expansion and one conversion on its warm-up. In the CI run of
  commit 22a2755 the other segment bounds changed the transistors' codes at
  tt: their INL read 1.218 against 1.20 LSB, and model_inl_agreement_lsb
  0.520 against 0.486 with seven segments (note 61), over the 0.5 LSB
  limit. The ramp keeps seven segments.
- The two sign-off configurations now run side by side. The drawn core's
  sign-off starts once its layout is drawn, while the OpenROAD flow (about
  230 s, mostly on one thread) builds the logic netlist that the
  converter's power bench needs, and the unit tests run beside both.

59. The model's decks in the ramp repeated the vtc bench
========================================================

The first build of the model ran the whole vtc bench deck (19 rail points,
the eight-stage replica line, the single inverter and the bypass replicas)
beside the ramp's trim search, which repeats a bench that the sign-off runs
anyway and cost 70 s of processor time at tt. The model needs only the
edges of V1, V2, PWM and V2D, so it now runs a vtc edges deck: 11 rail
points from 1.50 to 2.00 V on the front end of the trim step deck, with
the line resets on CKV and CKVB as lumped capacitors. It takes 20 to 28 s
at tt. At tt the pulse at the TDC inputs from the two decks differs by
-11 ps at 1.50 V, +8 ps at 1.75 V and +11 ps at 2.00 V (0.25 LSB at most),
from their different loads on CKV. The divider taps now come from three
operating points and the TDC thresholds from a launch run and a sample run
of the tdc bench's circuit, so neither the divider step bench nor the tdc
bench is repeated, and the vtc and tdc decks are as they were before the
model. The four transfer decks took 85, 74 and 76 s at tt, ss_cold and
ff_hot (make model-corners), 235 s over the three corners.

60. The last rail point of the vtc edges deck lost its CKV fall
===============================================================

At ss_cold the model bench stopped with the measure ckvf11 missing: CKV
fell 8.56 ns after its last rising edge, and the transient ended at 8.5 ns.
The transient now ends 9.5 ns after that edge, still ahead of the next
clock edge. The ramp run of note 61 was made before this change, and the
model's figures at tt were the same after it.

61. The ramp step rounds the INL comparison
===========================================

The rail ramp steps by half an LSB, so each transition level that it finds
is rounded to a step, by up to a quarter LSB. The model is run over the
ramp's own rails at the word that the transistors searched, so both
profiles share that rounding, and a level of the model that falls on the
other side of a ramp point differs by half an LSB. In one run of the ramp
bench at tt (signoff sim, drawn core extracted, word 40) the model's levels lie one step from the
transistors' at T4, T14, T18 and T25, and model_inl_agreement_lsb
reads 0.486 LSB against the limit of 0.5. The INL of the model's own
0.1 mV sweep agrees with the transistors' to 0.278 LSB
(model_inl_fine_agreement_lsb), most of it the transistors' own rounding.
The model's INL at its own searched word is 1.08 LSB and the transistors'
1.20 LSB. The model searched word 37 where the transistors searched 40
(both searches), and words 6 and 49 at ss_cold and ff_hot, where the rail
ramp of the CI run of commit 76c5479 searched 7 and 50.

62. A second circuit fault for the model
========================================

The planted fault for the model's rows leaves the tRISE inverter with one
of its two starving PMOS fingers. The model_noise bench at tt then reads a
jitter of 0.143 LSB rms, 0.140 LSB of it from tr, against 0.059 LSB
(0.053 LSB from tr) on the committed circuit, so model_jitter fails. The
noise deck cuts the tRISE inverter from the rise_path netlist at run time,
so the fault needs no redraw of the core, and it costs one run of about
70 s at tt.

63. The ones count missed its setup at the slow corner
======================================================

The first complete ``make flow`` (sky130hd, ss_n40C_1v60 and ff_n40C_1v95,
5 % derate, T at 8.1 ns, CODE due 5 ns after the edge) routed without a
violation and met hold (0.054 ns at the fast corner), but its setup slack
was -4.45 ns at the slow corner (+1.44 ns at the fast one). CODE[3]
settled 9.45 ns after the edge: 0.56 ns of clock tree, 0.85 ns of
clock-to-Q, 7.75 ns of count in 14 cells and a 0.29 ns port buffer. The
count was mapped as full adders, with three-input XORs of 1.14 ns and
maj3 cells of 0.8 ns at that corner. ABC maps for the typical Liberty,
and the flow's ABC script does not use its delay target: ABC clock
periods from 3000 to 400 ps gave the same netlist (synthesis alone).

The first attempt was a balanced adder tree (pairs of taps, then sums of
2, 3, 4 and 5 bits) with xor3 and xnor3 kept out of the mapping. It read
-3.50 ns, with maj3, or3 and o31a cells of 0.6 to 1.0 ns in the path.
The figures of the attempts on the count come from whole flow runs
on trial copies of the RTL and the flow settings.

64. Sorting ahead of the register was rebuilt by the mapper
===========================================================

T settles 8.1 ns after the edge, and the register's clock arrives 0.52 ns
after it at the slow corner, so about 1.8 ns before the register is
unused. The second attempt sorted the taps in groups of four there, ones
first, and merged the groups after the register with Batcher's odd-even
network before encoding the sorted word. Sorting keeps the number of
ones, so a bubble is still counted. With the slow cells of
``flow/config.mk`` kept out of the mapping it read -2.03 ns, and -1.72 ns
with the output ports unbuffered, a hold margin of 0.05 ns and larger
clock-tree clusters, which left the tree's two levels as they were.
Groups of eight ahead of the register read -1.39 ns after it and -0.69 ns
ahead of it. Flattened, ABC rebuilt both networks into paths of 12 to 14 cells,
part of them fan-out buffers. Hold repair also put a delay cell
(dlygate4sd3_1, 1.1 ns at the slow corner) on T inputs whose path to the
register had one or two gates, because T may change at the edge
itself and the fast corner's clock reaches the register 0.23 ns later.

65. Sorting stages kept apart met the setup
===========================================

In the third attempt each stage is a block of its own that synthesis
keeps (``keep_hierarchy``): groups of four are sorted and merged into
sorted groups of eight ahead of the register, and two merges after it
give sorted halves of 16 taps. A merge is a direct sum of products (tap k
of the merged group is set when one group has i ones and the other at
least k - i).
The encoder takes CODE[4:2] from thresholds of the sum at multiples of
four and CODE[1:0] from each half's own count modulo four, which keeps
the fan-out of a sorted tap near nine. OVER has a flop of its own, since
sorting moves tap 32 when its group holds a bubble. Without bubbles the
register holds the thermometer itself.

``make flow`` then reads no routing violation, setup slack 0.133 ns at
the slow corner (T[28] into the register; CODE[2] settles at 4.82 ns with
0.18 ns to spare) and 1.49 ns at the fast one, and hold slack 0.030 ns at
the fast corner and 0.178 ns at the slow one. The kit-cell netlist of the
power bench grows from 479 to 640 cells (``make logic``). In the CI run of
commit 22a2755 the power bench read the logic at 0.283 mW against 0.138 mW
with the adder count, and 1.44 mW in all. Two runs took 227 and 237 s of wall time and 294 and
292 s of processor time at NUM_CORES 2, against 142 s and 163 s for the adder
count. The logic bench (472738 checks) and the reset test pass, and the
planted registered-tap fault still fails the logic bench (280077
failures).

66. The power bench's parts ran out of memory
=============================================

In the CI run of commit f3af799 (2502 s on 8 cores) the kernel stopped
part 0 of the power bench for lack of memory, after 18 minutes, while the
ramp, droop and tdc benches ran beside it. The stopped ngspice held 5 GB,
and the power row read no value. The machine has 23 GB and no swap. A part
run alone grew to 1.2 GB after 10 s and 2.8 GB after 90 s. The deck
saves only the supply currents and a few node voltages. Over the first
40 s of a run, storing the output at the print step alone (``.options
interp``) or leaving out the deck's .control block changed nothing, and
saving every vector made it grow only a little faster, so the stored
waveforms are not the cause, which was not found. The same bench of that
commit, run alone at tt with its four parts side by side, read 1.41 mW.

In the CI run of commit a08e984 each part held 5.0 GB from its first
minute on, not a growing amount, so four parts beside the other benches
(up to 10 GB together) did not fit. The bench now runs two parts of six
measured conversions, each after two discarded ones. That run took 2164 s
on 8 cores, no run was stopped, and the power bench read 1.43 mW (logic
0.26 mW). Its two parts ended 1612 and 1902 s after the bench started.

67. The main job found no drawn core on a fresh clone
=====================================================

``make ramp`` on a fresh clone of commit d3d5052 stopped before its first
conversion: the ramp bench reads the drawn core's GDS, which no clone
holds, and the target drew no layout, so every row read no value and the
plot found no codes. CI never showed it, since ``make test`` draws the
layout before any sign-off run. ``corners`` and ``crossings`` had the same
gap. The three targets now depend on ``layout``, and a unit test dry-runs
every target that runs a bench of the converter's configuration and checks
that it draws each layout the configuration names.
