#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "trim flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-${1:-}}
[ -n "$out" ] || fail "give an output folder, or set SIGNOFF_DIR"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# TOOLS AND KIT
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kits}"
for tool in make yosys openroad sta iverilog; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at $FLOW_HOME"
rcx_rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
for file in "$rcx_rules" "$stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    "$stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    "$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "missing $file"
done

design=jt_trim_reg
logs=$out/logs/ihp-sg13g2/$design/base
reports=$out/reports/ihp-sg13g2/$design/base
results=$out/results/ihp-sg13g2/$design/base
netlist=$out/$design.routed.v
spef=$out/$design.routed.spef

# STOCK FLOW TO DETAILED ROUTE AND FILL
# A caller's make settings must not reach the flow's own make. Yosys's abc
# hangs under a long TMPDIR, so it gets /tmp.
unset MAKEFLAGS MFLAGS MAKELEVEL
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}
rm -rf "$out"/{logs,objects,reports,results}/ihp-sg13g2/$design "$netlist" "$spef"
TIMEFORMAT='%R %U %S'
if ! { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" route >"$out/flow.log" 2>&1; } 2>"$out/flow.time"; then
  tail -n 20 "$out/flow.log" >&2
  fail "the flow stopped, see $out/flow.log"
fi
read -r real user system <"$out/flow.time"
echo "flow on $NUM_CORES cores: ${real} s real, ${user} s user, ${system} s system" >&2

# ROUTE VIOLATIONS
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "missing $route_log"
[ -f "$route_report" ] || fail "missing $route_report"
[ -f "$results/5_route.odb" ] || fail "missing $results/5_route.odb"
drc_violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_violations" ] || fail "no violation count in $route_log"
if [ "$drc_violations" -eq 0 ] && [ -s "$route_report" ]; then
  fail "the route log counts no violations, but $route_report lists some"
fi
if [ "$drc_violations" -gt 0 ] && [ ! -s "$route_report" ]; then
  fail "the route log counts $drc_violations violations, but $route_report is empty"
fi

# PARASITICS AND NETLIST OF THE ROUTED DESIGN
ROUTED_ODB=$results/5_route.odb RCX_RULES=$rcx_rules ROUTED_SPEF=$spef ROUTED_NETLIST=$netlist \
  openroad -no_init -threads 1 -exit "$root/flow/extract.tcl" >"$out/extract.log" 2>&1 \
  || fail "extraction failed, see $out/extract.log"
grep -q '^\*D_NET' "$spef" || fail "no nets in $spef"
grep -q "^module $design " "$netlist" || fail "no module $design in $netlist"

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) liberty=$stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_LIBERTY=$liberty STA_SDC=$root/flow/$design.sdc \
    ROUTED_NETLIST=$netlist ROUTED_SPEF=$spef STA_SDF=$out/$design.$corner.sdf \
    sta -no_init -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $out/sta_$corner.log"
  if grep -q -i -E '^error' "$out/sta_$corner.log"; then
    fail "OpenSTA reported an error at $corner, see $out/sta_$corner.log"
  fi
  [ -s "$out/$design.$corner.sdf" ] || fail "OpenSTA wrote no delays at $corner"
done

# NETLIST IN ICARUS
# Icarus skips the ifnone paths in the kit's specify blocks with a 'sorry',
# which only drops their delays. Any other message fails the check.
iverilog -g2012 -s "$design" -o "$out/$design.routed.vvp" \
  "$stdcell/verilog/sg13g2_udp.v" "$stdcell/verilog/sg13g2_stdcell.v" "$netlist" \
  >"$out/iverilog.log" 2>&1 || fail "Icarus cannot compile $netlist, see $out/iverilog.log"
if grep -v -q 'sorry: ifnone with an edge-sensitive path is not supported\.$' "$out/iverilog.log"; then
  fail "Icarus warns on $netlist, see $out/iverilog.log"
fi

# FIGURES
value() {
  local name=$1 file=$2 found
  found=$(grep -E "^$name = -?[0-9]+\.[0-9]+$" "$file" || true)
  [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || fail "no single value of $name in $file"
  printf '%s\n' "$found"
}
echo "drc_violations = $drc_violations"
for corner in slow fast; do
  for check in setup hold recovery removal; do
    value "${check}_slack_${corner}_ns" "$out/sta_$corner.log"
  done
done

# GATE-LEVEL BENCH
# The register's bench on the routed netlist, once with each corner's delays
total() {
  local name=$1 sum=0 corner line
  for corner in slow fast; do
    line=$(grep -E "^gate_${corner}_$name = [0-9]+$" "$out/gate_$corner.log") \
      || fail "no gate_${corner}_$name in $out/gate_$corner.log"
    sum=$((sum + ${line##* }))
  done
  echo "gate_$name = $sum"
}
for corner in slow fast; do
  mkdir -p "$out/gate_$corner"
  python3 "$root/benches/trim_rtl.py" --netlist "$netlist" --sdf "$out/$design.$corner.sdf" \
    --prefix "gate_${corner}_" --out "$out/gate_$corner" >"$out/gate_$corner.log" \
    || fail "the gate-level bench failed at $corner, see $out/gate_$corner"
  grep -v "^#" "$out/gate_$corner.log"
done
total failures
total checks
total unknown_outputs

# COST: CPU of every tool this script started
# times runs in this shell, since a pipeline's subshell has no children
times >"$out/times.txt"
awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "# flow CPU %.1f s\n", total
}' "$out/times.txt"
