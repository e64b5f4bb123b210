#!/usr/bin/env bash
# Run one block testbench at one corner: scripts/block_bench.sh BENCH [CORNER]
set -euo pipefail
bench=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice

case $corner in
  tt)         process=tt; vdd=1.80; vddpix=3.3; temp=27;  rc=nom ;;
  ss_cold)    process=ss; vdd=1.62; vddpix=3.0; temp=-40; rc=high ;;
  ff_hot)     process=ff; vdd=1.98; vddpix=3.6; temp=125; rc=low ;;
  ss_hot_low) process=ss; vdd=1.62; vddpix=3.0; temp=125; rc=nom ;;
  ff_hot_low) process=ff; vdd=1.62; vddpix=3.0; temp=125; rc=nom ;;
  ss_cold_rc_low) process=ss; vdd=1.62; vddpix=3.0; temp=-40; rc=low ;;
  ff_hot_rc_high) process=ff; vdd=1.98; vddpix=3.6; temp=125; rc=high ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

run=$root/build/block/$(basename "$bench" .sp)-$corner
mkdir -p "$run"
params=$(dirname "$lib")/continuous
cat > "$run/run.sp" <<DECK
* $bench at $corner
.lib $lib $process
.include $params/parameters_res_$rc.spice
.include $params/parameters_cap_$rc.spice
.temp $temp
.param vdd=$vdd vddpix=$vddpix
.include $root/$bench
.end
DECK
cd "$root"
ngspice -b "$run/run.sp" 2>&1 | tee "$run/run.log"
