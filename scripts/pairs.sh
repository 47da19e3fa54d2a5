#!/usr/bin/env bash
# Benches at corners of one configuration
# usage: scripts/pairs.sh CONFIG OUT "BENCHES" "CORNERS"

set -u
config=$1
out=$2
benches=$3
corners=$4
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"

# Run every pair, as many at once as there are cores
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 sh -c '
  echo "running $0 at $1"
  signoff sim '"$config"' "$0" --corner "$1" --samples 0 --out '"$out"'/"$0-$1" >'"$out"'/"$0-$1".log 2>&1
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
