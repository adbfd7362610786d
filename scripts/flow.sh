#!/usr/bin/env bash
# ============================================================================
# flow.sh    OpenROAD flow of bucvtc_control on sky130hd
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
threads=2

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi
command -v openroad >/dev/null || { echo "flow: openroad is not on PATH" >&2; exit 1; }

# ---- run ---------------------------------------------------------------------
# A run left half done by an older configuration is not resumed.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=$threads finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed; its log is build/flow/flow.log" >&2
  exit 1
fi

printf 'wall_s  %d\nthreads %d\n' "$(( $(date +%s) - start ))" "$threads" >"$work/run.txt"
echo "flow: done in $(( $(date +%s) - start )) s on $threads threads"
