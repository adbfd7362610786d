* ============================================================================
* tdc_tap_inv.spice    inverter between a falling tap and its flop
* ============================================================================

* A strong pull-up puts the switching point high, so the output rises early
* in the slow starved fall of the tap.
.subckt tdc_tap_inv A Y VDD VSS
XP  Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ switching point above mid-supply
XN  Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum, only holds the idle level
.ends tdc_tap_inv
