#!/usr/bin/env bash
# Shortest bench of each block at the crossings of the corner ranges: scripts/crossings.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
corners="ss_hot_low ff_hot_low ss_cold_rc_low ff_hot_rc_high"
benches="benches/block/pixel_column.sp benches/block/bias.sp benches/block/ota.sp benches/block/preamp.sp benches/block/latch.sp"

mkdir -p build/crossings
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c 'scripts/block_bench.sh "$0" "$1" > /dev/null 2>&1 || echo "failed: $0 $1"'

# SUMMARY
summary=build/crossings/summary.txt
: > "$summary"
for bench in $benches; do
  name=$(basename "$bench" .sp)
  for corner in $corners; do
    log=build/block/$name-$corner/run.log
    figures=$(grep -E '^[A-Za-z_{}0-9]+ *= *[-+0-9.eE]+' "$log" 2>/dev/null | sed -E 's/ *= */=/' | tr '\n' ' ')
    errors=$(grep -ciE 'error|failed' "$log" 2>/dev/null || true)
    echo "$name $corner errors=${errors:-missing} $figures" >> "$summary"
  done
done
cat "$summary"
