#!/usr/bin/env bash
# Runs behind the datasheet's plots, then the plots: scripts/datasheet.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/datasheet

python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib

# RUNS
# Every run simulates the extracted core, as in sign-off.
rm -rf "$out"
mkdir -p "$out"
runs="ripple:tt inl8:tt model:tt model:ss_cold model:ff_hot noise:tt noise:ss_cold noise:ff_hot"
for run in $runs; do
  echo "${run%%:*} ${run##*:}"
done | xargs -P "$jobs" -n 2 sh -c '
  log=build/datasheet/"$0"_"$1".log
  signoff sim signoff/column.toml "$0" --corner "$1" --out build/datasheet/"$0"_"$1" > "$log" 2>&1 && exit 0
  # A row that is missed still gives its curves, while a run that gave no value gives none.
  if grep -q "not measured" "$log" || ! grep -q "^$0 $1: " "$log"; then
    echo "error: $0 at $1 failed, see $log" >&2
    exit 255
  fi'

# PLOTS
python3 scripts/datasheet_plots.py "$out" doc
