#!/usr/bin/env bash
# Stability and modulator benches with the drawn core

set -u
corners=${CORNERS:-"tt ss_cold ss_hot ff_hot"}
benches=${BENCHES:-"drawn_stability drawn_modulator"}
out=build/drawn
mkdir -p "$out"

# Derive the decks from the schematic core's, with the extracted core's flat
# names of the op-amp's nodes and the drawn core's operating-point start
for bench in stability modulator; do
  sed -e 's|^\.include chip\.inc|.include ../../benches/chip_host.inc\n.include ../layout/blocks.spice|' \
      -e 's|^\.include trim_nodes\.inc|.include ../../benches/core_chip_nodes.inc|' \
      -e 's|^\.include trim\.inc|.include ../../benches/trim.inc|' \
      -e 's|xcore\.xopamp\.|xcore.xopamp_|g' \
      "benches/$bench.sp" >"$out/$bench.sp"
done

scripts/pairs.sh benches/drawn.toml "$out" "$benches" "$corners"
cat "$out/summary.txt"
