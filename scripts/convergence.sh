#!/usr/bin/env bash
# Every conversion but the ripple bench's, at tt and ss_cold, with the sign-off tolerances and all of them ten times tighter.
set -euo pipefail
cd "$(dirname "$0")/.."
# The ripple bench already runs at reltol=1e-5 of its own and is checked apart (design notes).
benches="convert convert950 gain5 inl8 dark"
loose_options=$(sed -n 's/^options = "\(.*\)"$/\1/p' signoff/column.toml)
tight_options="reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15"
test "$loose_options" = "reltol=1e-4" || { echo "error: the sign-off options are '$loose_options', not the ones this record tightens" >&2; exit 1; }

mkdir -p build/convergence
sed "s/^options = \".*\"$/options = \"$tight_options\"/" signoff/column.toml > build/convergence/tight.toml
grep -q "$tight_options" build/convergence/tight.toml

pairs=()
for corner in tt ss_cold; do
  signoff sim signoff/column.toml $benches --corner $corner --samples 2 --out build/convergence/loose-$corner > build/convergence/loose-$corner.log 2>&1 &
  signoff sim build/convergence/tight.toml $benches --corner $corner --samples 2 --out build/convergence/tight-$corner > build/convergence/tight-$corner.log 2>&1 &
done
wait

for corner in tt ss_cold; do
  for bench in $benches; do
    loose=$(find build/convergence/loose-$corner/spec/$bench -name values_0 -printf '%h\n' | sort | head -n 1)
    tight=$(find build/convergence/tight-$corner/spec/$bench -name values_0 -printf '%h\n' | sort | head -n 1)
    if [ -z "$loose" ] || [ -z "$tight" ]; then
      echo "error: $bench at $corner left no conversion" >&2
      exit 1
    fi
    pairs+=("$bench-$corner" "$loose" "$tight")
  done
done
python3 -m measure.convergence "${pairs[@]}" | tee build/convergence/record.md
