#!/usr/bin/env bash
# ==============================================================================
# run_blocks.sh            block testbenches at one corner
# ==============================================================================
set -euo pipefail

corner=${1:-typical}
out=build/blocks/$corner
mkdir -p "$out"
status=0

for bench in benches/blocks/*_tb.sp; do
  name=$(basename "$bench" .sp)
  sed "s|build/corners/typical.spice|build/corners/$corner.spice|" "$bench" > "$out/$name.sp"
  if ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1 && ! grep -q -i -E '^error|simulation\(s\) aborted' "$out/$name.log"; then
    echo "== $name ($corner)"
    grep -E "^[a-z_]+(:| =)" "$out/$name.log" | grep -v -i "warning" || true
  else
    echo "== $name ($corner) FAILED, see $out/$name.log"
    status=1
  fi
done
exit $status
