#!/usr/bin/env bash
# usage: review/dr19_floor.sh BENCH CORNER VCAS [VCAS ...]
set -euo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH=$PWD
bench=$1 corner=$2
shift 2
out=${OUT:-build/review/dr19}
mkdir -p "$out"

# FORCED VCAS
# A source through 1 uH and 200 ohm overrides the generator at DC and leaves
# xcvcas to ground the gate at RF, as in the IP. The generator's spare current
# (at most 100 uA) shifts VCAS by at most 20 mV, which vcas_op.sp reports.
awk '/^\.control/ { print ".param vcas_force=1.2"; print "vforce force 0 {vcas_force}"; print "rforce force forcel 200"; print "lforce forcel xdut.vcas 1u"; print "" } { print }' \
  "benches/$bench.sp" > "$out/${bench}_forced.sp"
grep -q '^lforce forcel xdut.vcas' "$out/${bench}_forced.sp" || { echo "patch failed" >&2; exit 1; }

# LOWER SWEEP START
# A low VCAS compresses QA early, so the reference step sits 3 dB lower and the
# 1 dB steps start at -20 dBm and keep their last step; the measurement needs
# the reference 10 dB below compression.
if [ "$bench" = p1db ]; then
  sed -i 's/^\.param env=1 reference=-24 first=-14 count=9 /.param env=1 reference=-27 first=-20 count=15 /' "$out/p1db_forced.sp"
  grep -q 'reference=-27 first=-20 count=15' "$out/p1db_forced.sp" || { echo "sweep patch failed" >&2; exit 1; }
fi

config=$out/review.toml
if [ ! -f "$config" ]; then
  cp signoff/joltra.toml "$config"
  for name in gain p1db twotone; do
    post=$(awk -v name="$name" '/^\[\[bench\]\]/ { inside = 0 } $0 == "name = \"" name "\"" { inside = 1 } inside && /^post/ { print }' signoff/joltra.toml \
      | sed 's/--reference-dbm -24 --first-dbm -14 --count 9/--reference-dbm -27 --first-dbm -20 --count 15/')
    [ "$name" != p1db ] || grep -q -- '--reference-dbm -27 --first-dbm -20 --count 15' <<< "$post" || { echo "post patch failed" >&2; exit 1; }
    printf '\n[[bench]]\nname = "%s_forced"\ndeck = "%s/%s_forced.sp"\nminutes = 120\n%s\n' "$name" "$out" "$name" "$post" >> "$config"
  done
fi

for vcas in "$@"; do
  signoff sim "$config" "${bench}_forced" --corner "$corner" --samples 0 -j 1 \
    --at vcas_force="$vcas" --out "$out/${bench}_${corner}_$vcas" | grep "^${bench}_forced"
done
