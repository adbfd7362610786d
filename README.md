# bucvtc

bucvtc is a 5-bit, 100 MS/s supply-droop monitor for a processor or accelerator
core rail on SKY130, designed at transistor level. It converts the rail from
1.55 to 1.95 V (LSB 12.5 mV) once every 10 ns, so clock-stretching logic sees a
droop within one conversion. A differential voltage-to-time converter (VTC)
turns the divided rail into the width of one pulse: a current-starved
inverter's falling delay shrinks with the rail while a second one's rising
delay grows, and their difference plus a trimmed delay (delta) is the width
of the first XNOR pulse. A 32-stage delay-line TDC counts that width, and the
count of ones in its thermometer is the code. Every starving device is one of
two unit fingers (nfet_01v8 1/1 um, pfet_01v8_lvt 1/0.5 um), shared by the VTC,
the delta line and the TDC, so the VTC gain and the TDC LSB move together over
the corners.

## Block diagram

```
            +------------+  VNS VPS  +-------------------------------+  PWM V2D  +------------------+  T[32:1]  +----------------+
 VSENSE --->|  divider   |---------->|           vtc_core            |---------->|       tdc        |---------->| bucvtc_control |---> CODE[4:0]
 VREF ----->| input      |  VNB VPB  |  clock stretcher -> CKV       |  CKV CKVB |  launch latch    |           |  thermometer   |---> OVER
 CAL ------>| select,    |---------->|  starved_fall (tf)            |---------->|  (only while V2  |           |  register,     |
            | res_high_po|     |     |  rise_path (delta, trim, tr)  |           |  is low), 16 + 32|           |  ones count,   |
            | + MIM      |     |     |  pulse_former (XNOR, V2D)     |           |  stages, one     |           |  trim search   |
            +------------+     |     +-------------------------------+           |  sample a        |           +----------------+
 CLK ----------------------------------->  (drawn, extracted)                    |  conversion,     |                  |
                               +------------------------------------------------>|  32 dfxtp_1      |   TRIM[5:0], CAL |
                                                                                  +------------------+<-----------------+
```

## Results

The table gives the figures of the last `signoff run` of `.ci/run` on a clean
clone. Converter figures come from transistor benches with the drawn VTC
core's extraction in place of its schematic; the divider, the TDC and the
logic's kit cells are schematic. Figures not met are in `signoff/pending`,
with their reasons.

Run: `.ci/run` on a clean clone of commit 76c5479, 2026-12-24, SIGNOFF OPEN
for both configurations (every failing item is in `signoff/pending`). The
converter rows run at the searched trim word (7 at ss_cold, 40 at tt, 50 at
ff_hot); the vtc, droop and vtc_core benches at the logic's reset word, 48.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| monotonic (code reversals) | 0 | 0 | 0 | 0 | met |
| missing_codes | 0 | 0 | 0 | 0 | met |
| endpoint | at most 5 LSB | 1.75 | 0.75 | 3.25 | met |
| endpoint_stretch (stretch) | at most 3 LSB | 1.75 | 0.75 | 3.25 | missed at ff_hot |
| inl (tt only) | at most 1 LSB | 1.20 | | | open |
| function_typical (tt only) | at most 2 LSB | 2 | | | met |
| function_corners | at most 5 LSB | 2 | 2 | 4 | met |
| sine_aperture | at most 1 LSB | 1 | 1 | 1 | met |
| droop_response | at most 1 LSB | 0 | 1 | 0 | met |
| power (tt only) | at most 0.8 mW | 1.30 | | | open: tdc 0.80, vtc_core 0.32, logic 0.13, divider 0.05 mW |
| vtc_linearity | at most 2 % of span | 3.27 | 1.62 | 7.43 | open |
| vtc_linearity_mismatch (30 samples, tt) | at most 2 % of span | worst 3.75 | | | open |
| tdc_missing_codes_mismatch (30 samples, tt) | 0 | 0 in every sample | | | met |
| gain_ratio (own row) | 0.85 to 1.15 | 0.974 | 0.922 | 1.118 | met |
| first_pulse_150 (own row, reset word) | at least 0.2 ns | 0.32 | 1.08 | no pulse | open |
| tdc_parity (own row) | at most 0.2 LSB | 0.114 | 0.723 | 0.040 | open |
| trim_agreement (own row) | at most 1 step | 0 | 0 | 0 | met |
| trim_inside (own row) | 0 words at 0 or 63 | 0 | 0 | 0 | met |
| over_range_low (own row, code at 1.40 V) | 0 | 0 | 0 | 0 | met |
| over_range_high (own row, OVER at 2.30 V) | 1 | 1 | 1 | 1 | met |
| model_inl | at most 0.5 LSB | not in that run (see below) | | | |
| logic bench, reset test, flow rows | | not in that run | | | met when run alone (below) |
| vtc_core: vtc_linearity_core | at most 2 % of span | 3.06 | 1.38 | 5.70 | open |
| vtc_core: DRC, LVS, planted layout fault | zero errors, match, caught | pass | | | met |
| planted bypass fault (fails gain_ratio) | caught | pass | | | met |

Other figures of the same run: TDC LSB 47.9 ps at tt (34.6 at ff_hot, 81.9
at ss_cold), DNL 0.10 LSB at tt; VTC sensitivity 3.77 ps/mV at tt; pulse end
at 2.00 V to the fall of CKV 1.89 ns at ss_cold; drawn core 6628 um2 with
518 fF of extracted wiring. The rail ramp at tt is plotted in
`doc/ramp_tt.png` (made from that run's codes by `scripts/plot_ramp.py`), and
the layout in `doc/vtc_core_layout.png`.

The Python model of the converter (`bucvtc/model.py`) was run after that
CI run, on its own block decks with the drawn core extracted.
One run of the ramp bench at tt (`signoff sim`) read a model INL agreement
of 0.486 LSB (row model_inl, at most 0.5), the transistors' INL 1.20 LSB
and the model's 1.08 LSB, with searched words 40 (transistors) and 37
(model). `make model-corners` gave a model offset after trim of 0.06,
0.12 and 0.12 LSB at tt, ss_cold and ff_hot (1.92, 4.56 and 0.17 LSB at
the reset word) and a jitter estimate from .noise of 0.059 LSB rms at tt.
Its tables and those of `make model-mismatch` are in `doc/`.

The logic's rows were not part of that run. Run alone on this commit's
logic, `make logic-bench` read 472738 checks with 0 failures and a reset
test of 179 samples with no unknown output bit, and `make flow` read no
routing violation, a worst setup slack of 0.133 ns at the slow corner
(ss_n40C_1v60) and a worst hold slack of 0.030 ns at the fast corner
(ff_n40C_1v95), both with a 5 % derate.

## Quick start

Two commands do all the set-up on a fresh machine of this project's kind.

```
make ramp    # main job: trim search and rail ramp through the whole converter at tt, codes and doc/ramp_tt.png
make test    # tests: unit tests, then signoff run on every configuration in signoff/
```

Both run `scripts/setup.sh`, which installs the Python packages and stops
with a message if a machine tool is missing. `make ramp` prints its progress
and always writes the plot, also when a row is missed.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; `make test` runs it whole on each configuration |
| ngspice 45 with its `ivlng` bridge | every bench |
| Icarus Verilog 13 | the control logic in d_cosim, its testbench and reset test (`make logic-bench`), and its tests |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the logic's stock sky130hd flow (`make flow`), slow and fast corners |
| Yosys | reads the flow's routed netlist into the kit-cell netlist of the power bench |
| KLayout's `klayout.db` Python module | the drawn VTC core (`scripts/draw_vtc_core.py`) |
| Magic, Netgen | DRC, extraction and LVS of the drawn core, through `signoff` |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard-cell transistor netlists |
| Python 3 with NumPy, pytest, Matplotlib | command benches, measurements, tests, plots |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which CI prints.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: divider, starved_fall, rise_path, pulse_former, vtc_core, the TDC stages, tap inverter, line and TDC, and the top bucvtc |
| `rtl/` | bucvtc_control in SystemVerilog: tap sorting, code register, code encoder, trim search |
| `flow/` | settings, constraints and final-report script of the logic's OpenROAD flow |
| `benches/` | ngspice decks (vtc, tdc, divider step, kit devices, power, drawn core, and the model's vtc edges, divider taps, tdc thresholds, trim step and noise), their post scripts, the d_cosim wrapper of the logic, the logic's testbench, reference model and reset test, crossing corners |
| `bucvtc/` | command benches (ramp, droop, logic, model), the Python model and its block decks, measurements, segment runner |
| `scripts/` | layout of the VTC core, plots, logic netlist, set-up, crossing runs |
| `signoff/` | configurations, locked limits, open items |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review, design notes, plots |

The drawn core is made by `make layout` into `build/gds/vtc_core.gds`; the
GDS is never committed. `doc/vtc_core_layout.png` is drawn from it by
`make layout-plot`.

## Run time

The whole of `.ci/run` (set-up, 270 unit tests, logic netlist, layout, and
`signoff run` on both configurations) took 2202 s on 8 cores for commit
76c5479, under the 45 minutes of the architecture's budget but over its aim
of 30. With the extracted core a whole-converter conversion costs 17 to 19 s
of one thread, and the ramp runs 140 conversions and the droop bench 30 at
each corner. The run on a clean clone of commit 0f8dea0, with the same
circuits, took 3027 s, over the 45 minutes: its power bench alone took
2622 s against 1909 s before, and a ramp conversion 22.8 s of one thread.
`make ramp` alone takes about 15 minutes on an idle machine.
The Python model's four transfer decks, which the ramp runs beside its
trim search, add 235 s of processor time over the three corners (make
model-corners), and the model_noise bench about 70 s at tt.
`make flow` (the logic's OpenROAD flow at NUM_CORES 2) took 227 and 237 s
of wall time and 294 and 292 s of processor time in two runs of this
commit's logic. The flow bench
reruns it only when the RTL or a flow file has changed.
