#!/usr/bin/env bash
# ============================================================================
# signoff_all.sh    signoff run on every configuration, then the open list
# ============================================================================
set -uo pipefail

# ---- runs side by side -------------------------------------------------------
# The configurations share no run folder, so they start together and the
# shorter ones fill the cores that the converter's long single-thread power
# bench leaves idle. Each log is printed whole once its run ends.
mkdir -p build
pids=()
for config in "$@"; do
  log="build/$(basename "$config" .toml).signoff.log"
  signoff run "$config" >"$log" 2>&1 &
  pids+=($!)
done

status=0
index=0
for config in "$@"; do
  wait "${pids[$index]}"
  code=$?
  [ $code -eq 0 ] || status=$code
  echo "==== signoff run $config (exit $code)"
  cat "build/$(basename "$config" .toml).signoff.log"
  index=$((index + 1))
done

echo "==== open items (signoff/pending)"
cat signoff/pending
exit $status
