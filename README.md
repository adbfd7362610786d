# bucvtc

bucvtc is a 5-bit, 100 MS/s supply-droop monitor for a processor or accelerator
core rail on SKY130, designed at transistor level. It converts the rail from
1.55 to 1.95 V (LSB 12.5 mV) once every 10 ns, so clock-stretching logic sees a
droop within one conversion. A differential voltage-to-time converter (VTC)
turns the divided rail into the width of one pulse: a current-starved
inverter's falling delay shrinks with the rail while a second one's rising
delay grows, and their difference plus a trimmed delay (delta) is the width
of the first XNOR pulse. A 32-stage delay-line TDC counts that width, and the
count of ones in its thermometer is the code.

## Block diagram

```
            +-----------+  VNS VPS  +--------------------------------+  PWM   +-----------------+  T[32:1]  +----------------+
 VSENSE --->|  divider  |---------->|            vtc_core            |------->|       tdc       |---------->| bucvtc_control |---> CODE[4:0]
 VREF ----->| res_high_po|  VNB VPB |  clock stretcher -> CKV        |  CKV   |  launch latch   |           |  thermometer   |---> OVER
 CAL ------>|  + MIM     |--+------>|  starved_fall (tf)             |  CKVB  |  16 + 32 stages |           |  register,     |
            +-----------+   |       |  rise_path (delta, trim, tr)   |------->|  32 dfxtp_1     |           |  ones count,   |
                            |       |  pulse_former (XNOR)           |        |  one-shot clock |           |  trim register |
 CLK ------------------------------>|                                |        +-----------------+           +----------------+
                            |       +--------------------------------+                ^                           |
                            +-------------------------------------------------------+  |          TRIM[5:0], CAL  |
                                                                                       +---------------------------+
```

## Results

The table gives the figures of the last `signoff run` (in `.ci/run` on a
clean clone), on the schematic (no block is drawn yet). A figure from the whole converter
comes from the ramp or droop bench; the logic ran in Icarus through
ngspice's d_cosim. Unmet figures are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest code error (function_typical) | at most 2 LSB | 1 LSB | | | ramp |
| Code reversals (monotonic) | 0 | 0 | 4 | 2 | ramp |
| Missing codes 1.55 to 1.95 V | 0 | 1 | 17 | 16 | ramp |
| End-point error | at most 5 LSB | 0.125 LSB | 8.1 LSB | 9.4 LSB | ramp |
| INL | at most 1 LSB | 0.74 LSB | | | ramp |
| VTC linearity | at most 2 % of span | 0.61 % | 18.6 % | 27.2 % | vtc |
| VTC linearity, 30 mismatch samples | at most 2 % of span | 1.98 % (worst) | | | vtc |
| One starved inverter over the VTC (stretch) | at least 3 | 16.4 | 0.60 | 0.31 | vtc |
| TDC missing codes, 30 mismatch samples | 0 | 0 | | | tdc |
| Sine codes against the DC transfer | at most 1 LSB | 0 LSB | not measured | 0 LSB | droop |
| First code after a 100 mV droop | at most 1 LSB | 0 LSB | not measured | 0 LSB | droop |
| Power at 100 MS/s, logic not included | at most 0.8 mW | 0.77 mW | | | power |

Other figures at tt: VTC sensitivity 3.6 ps/mV, TDC LSB 44 ps, aperture
delay 1.4 ns, trim step 0.31 LSB, codes at 1.75 V of 4 (trim 0) and 24
(trim 63), bypass current 6.0 % (NMOS) and 1.1 % (PMOS) of the starving
current. The transfer at tt is in `doc/ramp_tt.png`, made by
`scripts/plot_ramp.py` from the ramp's codes. The converter is a first cut at
tt: its transfer folds at ss_cold and ff_hot (design notes, note 12). The
figures come with the trim register at its reset value 38, since the trim
search is not built yet. The other figures at tt come from single-corner runs
of `signoff sim` before the last tap-select change.

## Quick start

Two commands do all the set-up on a fresh machine of this project's kind.

```
make ramp    # main job: rail ramp through the whole converter at tt, codes and doc/ramp_tt.png
make test    # tests: unit tests, then signoff run on every configuration in signoff/
```

Both run `scripts/setup.sh`, which installs the Python packages and stops
with a message if a machine tool is missing.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; `make test` runs it whole on each configuration |
| ngspice 45 with its `ivlng` bridge | every bench |
| Icarus Verilog 13 | the control logic in d_cosim and its tests |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard-cell transistor netlists |
| Python 3 with NumPy, pytest, Matplotlib | command benches, measurements, tests, plots |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which CI prints.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: divider, starved_fall, rise_path, pulse_former, vtc_core, tdc, and the top bucvtc |
| `rtl/` | bucvtc_control in SystemVerilog |
| `benches/` | ngspice decks (vtc, tdc, power), their post scripts, the d_cosim wrapper of the logic |
| `bucvtc/` | command benches (ramp, droop), measurements, segment runner |
| `signoff/` | configuration, locked limits, open items |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review, design notes, plots |

## Run time

One whole-converter conversion (divider, VTC core, TDC with its 32 kit
flops, and the logic in Icarus) cost 9 to 13 s of one CPU thread in the ramp
runs above. The ramp converts 161 rail points, 1.50 to 2.00 V in 1/4 LSB
steps, in eight one-thread segments that run side by side, each with one
discarded conversion ahead of its points, plus two trim runs and one timing
run: about 8 minutes on 8 cores at one corner. The droop bench runs 35
conversions in two waves. A whole run of `.ci/run` on a clean clone, with 8 cores, took 1740 s. Each ngspice run holds about 0.7 GB of SKY130 models, so the
command benches share one set of eight ngspice slots across the machine; an
earlier CI run without that limit lost runs to the kernel's out-of-memory
killer.
