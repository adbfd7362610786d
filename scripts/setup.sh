#!/usr/bin/env bash
# ============================================================================
# setup.sh    installs what the benches and tests use
# ============================================================================
set -euo pipefail

# ---- machine tools -----------------------------------------------------------
# ngspice 45 with its Icarus bridge, Icarus 13, Yosys, Magic, Netgen, OpenROAD and
# signoff come with the machine; Debian's own ngspice and iverilog are too old
# for d_cosim.
missing=()
for tool in ngspice iverilog vvp yosys magic netgen openroad signoff make; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing tools: ${missing[*]}" >&2
  exit 1
fi
version=$(iverilog -V 2>&1 </dev/null | head -n 1 || true)
if ! grep -q "version 1[3-9]" <<<"$version"; then
  echo "setup: Icarus Verilog 13 or newer is needed by ngspice's ivlng bridge" >&2
  exit 1
fi
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

# ---- Python packages -------------------------------------------------------------
if ! python3 -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null; then
  python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib klayout
fi
