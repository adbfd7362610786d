#!/usr/bin/env bash
# ============================================================================
# signoff_all.sh    signoff run on every configuration, then the open list
# ============================================================================
set -uo pipefail

status=0
for config in "$@"; do
  echo "==== signoff run $config"
  signoff run "$config"
  code=$?
  [ $code -eq 0 ] || status=$code
done

echo "==== open items (signoff/pending)"
cat signoff/pending
exit $status
