#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic/tb}"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
netlist="$root/build/logic/ctrl_syn.v"

fail() {
  echo "logic: $*" >&2
  exit 1
}

# INPUTS
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "$root/rtl/ctrl.sv" "$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"; do
  [ -s "$file" ] || fail "$file is missing (make logic builds the netlist)"
done
mkdir -p "$out"

# RUNS
# Each testbench runs on the RTL and on the mapped netlist with the kit's cell models. The figure
# of a run is the last line the testbench prints, and a run that prints none fails. The kit's
# models make Icarus print a "sorry" for each ifnone path, which only drops their zero delays.
run() {
  local bench="$1" view="$2" figure="$3"
  shift 3
  local name="${bench}_${view}"

  iverilog -g2012 -s "$bench" -o "$out/$name.vvp" "$root/tb/$bench.sv" "$@" >"$out/$name.compile.log" 2>&1 ||
    { grep -v "sorry: ifnone" "$out/$name.compile.log" >&2; fail "$name does not compile"; }
  vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 ||
    { tail -n 20 "$out/$name.log" >&2; fail "$name stopped"; }

  local last
  last="$(grep -E "^[a-z_]+ = " "$out/$name.log" | tail -n 1)"
  [[ "$last" =~ ^$figure\ =\ ([0-9]+)$ ]] || fail "$name printed no '$figure = N' as its last figure"
  value="${BASH_REMATCH[1]}"
  grep -E "^(mismatch|unknown output)" "$out/$name.log" | head -n 5 | sed "s/^/$name: /" >&2 || true
}

rtl=("$root/rtl/ctrl.sv")
gates=("$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v")

failures=0
unknowns=0
for view in rtl netlist; do
  if [ "$view" = rtl ]; then sources=("${rtl[@]}"); else sources=("${gates[@]}"); fi
  run ctrl_tb "$view" failures "${sources[@]}"
  failures=$((failures + value))
  run ctrl_reset_tb "$view" reset_unknowns "${sources[@]}"
  unknowns=$((unknowns + value))
done

# FIGURES
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
