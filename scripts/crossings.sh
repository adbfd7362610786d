#!/usr/bin/env bash
# ============================================================================
# crossings.sh    short block benches at the range crossings
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

corners=(ss_cold ff_hot_low ss_rc_low ff_rc_high)
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(vtc tdc divider_step)
out=build/crossings
mkdir -p "$out"
status=0

for bench in "${benches[@]}"; do
  for corner in "${corners[@]}"; do
    log="$out/$bench.$corner.log"
    echo "==== $bench at $corner"
    if signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 >"$log" 2>&1; then
      verdict=met
    else
      verdict="missed or failed"
      status=1
    fi
    grep -E '^(row|FAIL|error)' "$log" | sed "s/^/  /"
    echo "  $bench $corner: $verdict (log $log)"
  done
done
exit $status
