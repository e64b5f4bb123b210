#!/usr/bin/env bash
# Counter through the stock OpenROAD flow on sky130hd: scripts/flow.sh [--final] [FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
final=0
if [[ ${1:-} == --final ]]; then
  final=1
  shift
fi
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

orfs=$work/orfs
timing=$work/timing
rm -rf "$orfs" "$timing"
mkdir -p "$orfs" "$timing"

flow() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" -C "$orfs" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

stage() {
  local name=$1 start=$SECONDS
  shift
  if ! "$@" > "$work/$name.log" 2>&1; then
    tail -n 40 "$work/$name.log"
    echo "error: stage $name failed, see $work/$name.log" >&2
    exit 1
  fi
  echo "time $name: $((SECONDS - start)) s"
}

# STAGES
for name in synth floorplan place cts route; do
  stage "$name" flow "$name"
done

# TIMING AT THE SLOW AND FAST CORNERS
corner() {
  local name=$1 rules=$2 liberty
  liberty=$(flow "print-${name^^}_LIB_FILES" | sed -n "s/^${name^^}_LIB_FILES: *//p")
  if [[ ! -f $liberty ]]; then
    echo "error: no Liberty file for the $name corner" >&2
    return 1
  fi
  (cd "$timing" && FLOW_LIBERTY=$liberty FLOW_ODB=$orfs/results/sky130hd/counter/base/5_route.odb \
    FLOW_SDC=$root/flow/constraint.sdc FLOW_SPEF=$timing/$name.spef \
    FLOW_RULES=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$timing/$name.rpt" 2>&1)
}
stage timing_slow corner slow max
stage timing_fast corner fast min

# FINAL REPORTS, GDS AND KLAYOUT DRC
# The flow's DRC deck asks for four threads, and a run-time copy of it asks for one.
options=()
if (( final )); then
  stage finish flow finish
  stock=$(flow print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: *//p')
  deck=$work/drc/$(basename "$stock")
  mkdir -p "$work/drc"
  sed 's/^threads([0-9]*)$/threads(1)/' "$stock" > "$deck"
  if ! grep -q '^threads(1)$' "$deck"; then
    echo "error: no thread count found in $stock" >&2
    exit 1
  fi
  stage drc flow drc KLAYOUT_DRC_FILE="$deck"
  options+=(--final)
fi

cd "$root"
python3 -m measure.flow --dir "$work" "${options[@]}"
