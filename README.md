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

The table gives the figures of the `signoff run` of `.ci/run` on a clean
clone of commit a08e984 (2026-12-25). Converter figures come from
transistor benches with the drawn VTC core's extraction in place of its
schematic, and the divider, the TDC and the logic's kit cells are
schematic. The TDC rows come from the TDC alone (schematic), and the model
rows from the Python model on block decks of the same corner. The converter
rows run at the searched trim word (40 at tt, 7 at ss_cold and 50 at ff_hot), and the vtc, droop and
vtc_core benches at the logic's reset word, 48. Both configurations read
SIGNOFF OPEN: every failing item is in `signoff/pending`, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| monotonic (code reversals) | 0 | 0 | 0 | 0 | met |
| missing_codes | 0 | 0 | 0 | 0 | met |
| endpoint | at most 5 LSB | 1.75 | 0.75 | 3.25 | met |
| endpoint_stretch (stretch) | at most 3 LSB | 1.75 | 0.75 | 3.25 | not met |
| inl (tt) | at most 1 LSB | 1.20 |  |  | not met |
| function_typical (tt) | at most 2 LSB | 2 |  |  | met |
| function_corners | at most 5 LSB | 2 | 2 | 4 | met |
| sine_aperture | at most 1 LSB | 1 | 1 | 1 | met |
| droop_response | at most 1 LSB | 0 | 1 | 0 | met |
| power (tt) | at most 0.8 mW | 1.43 |  |  | not met |
| vtc_linearity | at most 2 % of span | 3.25 | 1.62 | 7.41 | not met |
| linearity_ratio (stretch) | at least 3 | 2.92 | 6.38 | 1.11 | not met |
| model_inl (tt, model) | at most 0.5 LSB | 0.486 |  |  | met |
| gain_ratio (own) | 0.85 to 1.15 | 0.975 | 0.920 | 1.109 | met |
| first_pulse_150 (own, reset word) | at least 0.2 ns | 0.32 | 1.08 | none | not met |
| tdc_parity (own, schematic) | at most 0.2 LSB | 0.114 | 0.723 | 0.040 | not met |
| trim_agreement (own) | at most 1 step | 0 | 0 | 0 | met |
| trim_inside (own) | 0 words at 0 or 63 | 0 | 0 | 0 | met |
| over_range_low (own, code at 1.40 V) | 0 | 0 | 0 | 0 | met |
| over_range_high (own, OVER at 2.30 V) | 1 | 1 | 1 | 1 | met |
| model_offset_after_trim (own, model) | at most 0.5 LSB | 0.06 | 0.12 | 0.12 | met |
| model_jitter (own, tt, model) | at most 0.1 LSB rms | 0.059 |  |  | met |
| vtc_linearity_mismatch (30 samples, tt) | at most 2 % of span | worst 3.76 (from 2.95) | | | not met |
| tdc_missing_codes_mismatch (30 samples, tt, schematic) | 0 | 0 in every sample | | | met |
| logic_bench | 0 failures | 0 of 472738 checks | | | met |
| logic_reset | 0 unknown outputs | 0 | | | met |
| logic_routing (flow) | 0 violations | 0 | | | met |
| logic_setup_slack (flow, slow and fast corner) | at least 0 ns | 0.133 | | | met |
| logic_hold_slack (flow, slow and fast corner) | at least 0 ns | 0.030 | | | met |
| vtc_core: vtc_linearity_core | at most 2 % of span | 3.06 | 1.38 | 5.70 | not met |
| vtc_core: DRC, LVS | zero errors, match | pass | | | met |
| planted faults (bypass, registered tap, single rise finger, layout marker) | each caught | caught | | | met |

The power splits into tdc 0.80, vtc_core 0.32, logic 0.26 and divider
0.05 mW. The model_inl figure is the model's INL against the
transistors' on the ramp at tt.

Other figures of the same run: TDC LSB 47.9 ps at tt (81.9 at ss_cold,
34.6 at ff_hot) with a DNL of 0.10 LSB at tt; VTC sensitivity 3.78 ps/mV at
tt; aperture delay 1.6, 2.3 and 1.4 ns; drawn core 6628 um2 with 518 fF of
extracted wiring. The datasheet (`doc/datasheet.rst`) gives the figures by
corner with their plots, the model (`doc/model.rst`) its equations, and the
design notes (`doc/design_notes.rst`) every failure met on the way.

## Quick start

Two commands do all the set-up on a fresh machine of this project's kind.

```
make ramp    # main job: trim search and rail ramp through the whole converter at tt, codes and doc/ramp_tt.png
make test    # tests: unit tests and signoff run on every configuration in signoff/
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
| `benches/` | ngspice decks (vtc, tdc, divider step, kit devices, power parts, drawn core, and the model's vtc edges, divider taps, tdc thresholds, trim step and noise), their post scripts, the d_cosim wrapper of the logic, the logic's testbench, reference model and reset test, crossing corners |
| `bucvtc/` | command benches (ramp, droop, power, logic, flow report, model), the Python model and its block decks, measurements, segment runner |
| `scripts/` | layout of the VTC core, plots, logic flow and netlist, set-up, sign-off runs, model records, crossing runs |
| `signoff/` | configurations, locked limits, open items |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet, model, design review, design notes, model records, plots |

The drawn core is made by `make layout` into `build/gds/vtc_core.gds`; the
GDS is never committed. `doc/vtc_core_layout.png` is drawn from it by
`make layout-plot`, and the datasheet plots (`doc/transfer.png`,
`doc/inl_dnl.png`, `doc/vtc_curve.png`) by `scripts/plot_datasheet.py` from
the run folder of a `signoff run`.

## Run time

The whole of `.ci/run` (set-up, unit tests, logic flow and netlist, layout,
and `signoff run` on both configurations) took 2164 s (36.1 minutes) on 8 cores for
commit a08e984. The converter's sign-off runs about 140 whole-converter
conversions in the ramp and 30 in the droop bench at each corner, each 16
to 18 s of one thread, beside the vtc and tdc benches with their 30
mismatch samples. The OpenROAD flow takes about 4 minutes before the
converter's sign-off can start, and the drawn core's sign-off runs beside
it. `make ramp` alone takes about 15 minutes on an idle machine.
