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
