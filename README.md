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

The table gives the figures of the last runs, one bench at one corner, on
the schematic (no block is drawn yet). A figure from the whole converter
comes from the ramp or droop bench; the logic ran in Icarus through
ngspice's d_cosim. Unmet figures are in `signoff/pending`.

RESULTS_TABLE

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

COST_TEXT
