#!/usr/bin/env bash
# ============================================================================
# signoff_one.sh    signoff run on one configuration, log kept for the report
# ============================================================================
set -uo pipefail

config=$1
name=$(basename "$config" .toml)
logs=build/signoff-logs
mkdir -p "$logs"
rm -f "$logs/$name.log" "$logs/$name.status"

# The exit status is kept for signoff_report.sh, so that a failed
# configuration does not stop the other one half way.
echo "signoff run $config started"
signoff run "$config" >"$logs/$name.log" 2>&1
code=$?
echo "$code" >"$logs/$name.status"
echo "signoff run $config ended with exit status $code"
