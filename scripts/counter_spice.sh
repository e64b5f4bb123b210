#!/usr/bin/env bash
# Routed counter at transistor level: stock flow to its final GDS, flat Magic extraction, checked netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/counter}")
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

# The folder is emptied first, so it must lie inside build/
case $work/ in
  "$root"/build/?*) ;;
  *) echo "error: $work is not a folder inside $root/build" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$orfs"

# FLOW TO THE FINAL GDS
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" -C "$orfs" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "error: the flow did not reach its final GDS, see $work/flow.log" >&2
  exit 1
fi
results=$orfs/results/sky130hd/counter/base
for file in 6_final.gds 6_final.v; do
  if [[ ! -s $results/$file ]]; then
    echo "error: the flow wrote no $file" >&2
    exit 1
  fi
done
cp "$results/6_final.gds" "$work/final.gds"
cp "$results/6_final.v" "$work/final.v"

# EXTRACTION
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/scripts/counter_extract.tcl" < /dev/null > extract.log 2>&1); then
  tail -n 20 "$work/extract.log"
  echo "error: Magic failed on the counter's GDS, see $work/extract.log" >&2
  exit 1
fi

# NETLIST FOR THE BENCHES
cd "$root"
python3 scripts/counter_netlist.py --extracted "$work/extracted.spice" --verilog "$work/final.v" \
  --cells "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" --out "$work/counter.spice"
