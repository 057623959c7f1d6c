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
# The sweep keeps its 19 steps from -24 dBm, so the transient doubles too.
sed -i 's/^\.param env=1 first=-24 count=19 dwell=200n/.param env=1 first=-24 count=19 dwell=400n/; s/^tran [0-9]*p 3.8u 0 [0-9]*p/tran 10p 7.6u 0 10p/' "$run/run.sp"
grep -q '^tran 10p 7.6u 0 10p' "$run/run.sp" && grep -q 'dwell=400n' "$run/run.sp" || { echo "patch failed" >&2; exit 1; }
cd "$run"
ngspice -b run.sp > run.log 2>&1
python3 -m joltra.post p1db --dir . --first-dbm -24 --count 19 --dwell-ns 400
