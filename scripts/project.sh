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

# SECOND BUILD OF THE COUNTER'S NETLIST
# The flow runs on two threads and Magic walks its capacitors in a hash order, so the netlist that the
# bounce bench reads is built once more from the same sources and must come out byte for byte the same.
bash scripts/counter_spice.sh build/counter_again > build/counter_again.log 2>&1 || { cat build/counter_again.log; exit 1; }
if ! cmp -s build/counter/counter.spice build/counter_again/counter.spice; then
  echo "error: two builds of the counter's netlist differ (build/counter, build/counter_again)" >&2
  exit 1
fi
echo "counter netlist built twice, same text"

# COUNTER LIBRARY FROM A FOLDER WITH CAPITALS
# ngspice lowercases the paths of its set commands and make -s hides every compiler line, so the library is built
# once more that way. Its own recipe fails unless the built library exports the mended shim's marker.
mixed=build/Mixed_Case/Counter_Copy
rm -rf build/Mixed_Case
mkdir -p "$mixed"
cp -r Makefile rtl "$mixed"/
make -s -C "$mixed" rtl
echo "counter library built again under make -s in $mixed, with the mended shim's marker"

# SIGN-OFF
# The whole column extracted, then the drawn core, pixel, colside and bias alone. Any one failing fails the check.
status=0
for config in column core pixel3t colside bias; do
  signoff run signoff/$config.toml | tee build/signoff-$config.log || status=1
  verdict=$(tail -n 1 build/signoff-$config.log)
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "error: sign-off verdict of $config is '$verdict'" >&2; status=1 ;;
  esac
done
echo
echo "Open items (signoff/pending):"
cat signoff/pending
exit $status
