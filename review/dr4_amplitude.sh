#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH=$PWD

# TT DECK FROM SIGNOFF
src=build/signoff/joltra.sim.twotone/spec/twotone/tt
spiceinit=build/signoff/joltra.sim.twotone/spice/.spiceinit
[ -f "$src/run.sp" ] || signoff sim signoff/joltra.toml twotone --corner tt --samples 0
out=${OUT:-build/review/dr4}
mkdir -p "$out"
pids=()
# ONE RUN PER MIRROR GAIN
# xmp2 has 5 um fingers against two in xmp1, so K is half its finger count.
for ng in ${FINGERS:-2 3 5 6 7 8}; do
  run="$out/ng$ng"
  rm -rf "$run" && mkdir -p "$run"
  cp "$src/run.sp" "$src/cells.spice" "$spiceinit" "$run/"
  sed -i "s/^xmp2 P2 P1 VDD VDD sg13_hv_pmos w=20u l=1u ng=4/xmp2 P2 P1 VDD VDD sg13_hv_pmos w=$((5*ng))u l=1u ng=$ng/" "$run/cells.spice"
  grep -q "ng=$ng\$" <(grep '^xmp2 ' "$run/cells.spice") || { echo "patch failed for ng=$ng" >&2; exit 1; }
  ( cd "$run" && ngspice -b run.sp > run.log 2>&1 && python3 -m joltra.post twotone --dir . > post.log 2>&1 \
      && echo "K=$((ng / 2)).$((ng % 2 * 5)) $(tr '\n' ' ' < post.log)" \
      || { echo "K=$((ng / 2)).$((ng % 2 * 5)) failed, see $run" >&2; exit 1; } ) &
  pids+=($!)
done

status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
exit $status
