#!/usr/bin/env bash
# ============================================================================
# signoff_report.sh    logs of every signoff run, then the open list
# ============================================================================
set -uo pipefail

logs=build/signoff-logs
status=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "==== signoff run $config"
  if [ ! -f "$logs/$name.status" ] || [ ! -f "$logs/$name.log" ]; then
    echo "signoff_report: no finished run of $config in $logs" >&2
    status=1
    continue
  fi
  cat "$logs/$name.log"
  code=$(cat "$logs/$name.status")
  if ! [[ "$code" =~ ^[0-9]+$ ]]; then
    echo "signoff_report: unreadable exit status '$code' for $config" >&2
    status=1
  elif [ "$code" -ne 0 ]; then
    echo "signoff_report: signoff run $config exited with $code" >&2
    status=$code
  fi
done

echo "==== open items (signoff/pending)"
cat signoff/pending
exit $status
