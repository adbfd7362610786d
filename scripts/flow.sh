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
# The flow's own make runs its steps one after another, outside the job
# server of a parallel make test.
TIMEFORMAT="wall_s %R
cpu_s  %U %S"
if ! { time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
         NUM_CORES=$threads finish >"$work/flow.log" 2>&1 ; } 2>"$work/time.txt"; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed; its log is build/flow/flow.log" >&2
  exit 1
fi

# ---- run time ------------------------------------------------------------------
read -r _ wall <"$work/time.txt"
read -r _ user kernel < <(sed -n 2p "$work/time.txt")
cpu=$(awk -v user="$user" -v kernel="$kernel" 'BEGIN { printf "%.1f", user + kernel }')
printf 'wall_s  %s\ncpu_s   %s\nthreads %d\n' "$wall" "$cpu" "$threads" >"$work/run.txt"
echo "flow: done in $wall s wall, $cpu s of processor time, NUM_CORES $threads"
