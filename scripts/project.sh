#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

job=${1:-}
case $job in
  convert|check) ;;
  *) echo "usage: scripts/project.sh convert|check" >&2; exit 2 ;;
esac

# SET-UP
export HOME=${HOME:-$(mktemp -d)}
mkdir -p "$HOME"
missing=()
for tool in make g++ perl iverilog; do
  command -v "$tool" > /dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq make g++ perl iverilog > /dev/null
fi
python3 -m pytest --version > /dev/null 2>&1 || python3 -m pip install --quiet pytest
for tool in ngspice verilator magic iverilog vvp yosys openroad signoff; do
  if ! command -v "$tool" > /dev/null; then
    echo "error: $tool is not installed; the project needs it (see README.md)" >&2
    exit 1
  fi
done

# JOBS
if [ "$job" = convert ]; then
  make convert
  exit 0
fi

make rtl layout counter-spice test

# COUNTER LIBRARY FROM A FOLDER WITH CAPITALS
# ngspice lowercases the paths of its set commands and make -s hides every compiler line, so the library is built
# once more that way. Its own recipe fails unless the built library exports the mended shim's marker.
mixed=build/Mixed_Case/Counter_Copy
rm -rf build/Mixed_Case
mkdir -p "$mixed"
cp -r Makefile rtl "$mixed"/
make -s -C "$mixed" rtl
echo "counter library built again under make -s in $mixed, with the mended shim's marker"

# SECOND BUILD OF THE COUNTER'S NETLIST
# The flow runs on two threads and Magic walks its capacitors in a hash order, so the netlist that the
# bounce bench reads is built once more from the same sources and must come out byte for byte the same.
# The build runs beside the sign-off and is compared after it.
bash scripts/counter_spice.sh build/counter_again > build/counter_again.log 2>&1 &
again=$!
trap 'kill $(jobs -p) 2> /dev/null || true' EXIT

# SIGN-OFF
# The whole column extracted, and beside it the drawn core, pixel, colside and bias alone, one after another.
# Any one failing fails the check.
blocks="core pixel3t colside bias"
(
  for config in $blocks; do
    code=0
    signoff run signoff/$config.toml > build/signoff-$config.log 2>&1 || code=$?
    echo "$code" > build/signoff-$config.status
  done
) &
alone=$!
status=0
column=0
signoff run signoff/column.toml | tee build/signoff-column.log || column=$?
echo "$column" > build/signoff-column.status
wait "$alone" || status=1
for config in column $blocks; do
  [ "$config" = column ] || cat build/signoff-$config.log
  code=$(cat build/signoff-$config.status 2>/dev/null || echo missing)
  verdict=$(tail -n 1 build/signoff-$config.log)
  if [ "$code" != 0 ]; then
    echo "error: sign-off of $config exited with status $code" >&2
    status=1
  fi
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "error: sign-off verdict of $config is '$verdict'" >&2; status=1 ;;
  esac
done

# COMPARISON OF THE TWO COUNTER NETLISTS
if ! wait "$again"; then
  cat build/counter_again.log
  echo "error: the second build of the counter's netlist failed" >&2
  status=1
elif ! cmp -s build/counter/counter.spice build/counter_again/counter.spice; then
  echo "error: two builds of the counter's netlist differ (build/counter, build/counter_again)" >&2
  status=1
else
  echo "counter netlist built twice, same text"
fi
echo
echo "Open items (signoff/pending):"
cat signoff/pending
exit $status
