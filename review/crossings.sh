#!/usr/bin/env bash
# Each short bench once at every crossing corner of review/crossings.toml,
# two runs at a time, then one table of every figure printed.
set -euo pipefail
cd "$(dirname "$0")/.."

benches=${BENCHES:-"gain idle envphase loop startup toggle"}
corners=$(sed -n 's/^name = "\([a-z_]*\)"$/\1/p' review/crossings.toml | grep -v crossings)
out=build/review/crossings
mkdir -p "$out"

# RUNS
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P 2 -n 2 sh -c \
  'signoff sim review/crossings.toml "$0" --corner "$1" --samples 0 -j 1 --out '"$out"'/"$0"_"$1" > '"$out"'/"$0"_"$1".out 2>&1 || true'

# TABLE
for corner in $corners; do
  for bench in $benches; do
    grep -E "^$bench $corner|missed|not measured" "$out/${bench}_${corner}.out" \
      || echo "$bench $corner: no figures, see $out/${bench}_${corner}.out"
  done
done | tee "$out/table.txt"
