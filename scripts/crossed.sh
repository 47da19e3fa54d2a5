#!/usr/bin/env bash
# Shortest bench of each block at the crossed corners

set -u
benches="opamp resonator stability comparator clocking dac startup"
corners="ss_hot ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high sf_cold fs_cold"
jobs=${JOBS:-$(nproc)}
out=build/crossed
mkdir -p "$out"

# Run every pair, as many at once as there are cores
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 sh -c '
  echo "running $0 at $1"
  signoff sim benches/crossed.toml "$0" --corner "$1" --samples 0 --out '"$out"'/"$0-$1" >'"$out"'/"$0-$1".log 2>&1
  echo "done $0 at $1 (exit $?)"
'

# Collect the rows and figures of each run
summary=$out/summary.txt
: >"$summary"
for bench in $benches; do
  for corner in $corners; do
    log=$out/$bench-$corner.log
    echo "== $bench at $corner" >>"$summary"
    grep -E "^$bench |^row |rror" "$log" >>"$summary" || echo "no figures: see $log" >>"$summary"
  done
done
echo "summary in $summary"
grep -cE "missed|rror" "$summary" | sed 's/^/lines with a miss or an error: /'
