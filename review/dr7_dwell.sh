#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH=$PWD

# TT DECK FROM SIGNOFF
src=${SRC:-build/signoff/joltra.sim.p1db/spec/p1db/tt}
spiceinit=${SPICEINIT:-build/signoff/joltra.sim.p1db/spice/.spiceinit}
[ -f "$src/run.sp" ] || signoff sim signoff/joltra.toml p1db --corner tt --samples 0
run=${OUT:-build/review/dr7}
rm -rf "$run" && mkdir -p "$run"
cp "$src/run.sp" "$src/cells.spice" "$spiceinit" "$run/"

# DOUBLED DWELL
# The sweep keeps its steps and the transient follows the dwell.
sed -i 's/^\.param env=1 reference=-24 first=-14 count=9 dwell=150n/.param env=1 reference=-24 first=-14 count=9 dwell=300n/' "$run/run.sp"
grep -q 'dwell=300n' "$run/run.sp" || { echo "patch failed" >&2; exit 1; }
cd "$run"
ngspice -b run.sp > run.log 2>&1
python3 -m joltra.post p1db --dir . --reference-dbm -24 --first-dbm -14 --count 9 --dwell-ns 300
