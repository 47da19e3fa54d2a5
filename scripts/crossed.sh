#!/usr/bin/env bash
# Shortest bench of each block at the crossed corners

set -u
benches="opamp resonator stability comparator clocking dac startup"
corners="ss_hot ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high sf_cold fs_cold"
scripts/pairs.sh benches/crossed.toml build/crossed "$benches" "$corners"
grep -cE "missed|rror" build/crossed/summary.txt | sed 's/^/lines with a miss or an error: /'
