* ============================================================================
* tdc_d_load.spice    gate copy of a flop's D input
* ============================================================================

* Gate load of the D input of sky130_fd_sc_hd__dfxtp_1, same devices. Its
* output is tied off, so it switches no charge of its own.
.subckt tdc_d_load A VDD VSS
XP  VDD A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN  VSS A VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tdc_d_load
