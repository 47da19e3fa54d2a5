#!/usr/bin/env bash
# Modulator at the typical corner, with progress

set -u
out=build/signoff/sim
log=build/signoff/sim.log
mkdir -p build/signoff

echo "running the modulator bench at tt (one run, no mismatch samples)"
signoff sim signoff/chaband.toml modulator --corner tt --samples 0 --out "$out" >"$log" 2>&1 &
job=$!

# Report the stage of the run once a minute
start=$(date +%s)
while kill -0 "$job" 2>/dev/null; do
  sleep 60
  run_log=$(find "$out/spec/modulator" -name run.log 2>/dev/null | head -n 1)
  stage="starting"
  if [ -n "$run_log" ]; then
    codes=$(grep -c '^trim_coarse' "$run_log")
    stage="tuning search, $codes of 32 codes"
    grep -q 'Initial Transient Solution' "$run_log" && stage="transient of 560 periods"
  fi
  echo "  $(( ($(date +%s) - start) / 60 )) min: $stage"
done
wait "$job"
status=$?

# Print the figures: sndr_db, signal_dbfs, power_mw and tuning_code among them
cat "$log"
exit $status
