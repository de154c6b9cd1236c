#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
netlist="$root/build/logic/ctrl_syn.v"
kit_lib="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
flow_home="${FLOW_HOME:?FLOW_HOME is not set}"
results="$work/results/ihp-sg13g2/ctrl/base"
logs="$work/logs/ihp-sg13g2/ctrl/base"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# INPUTS
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -s "$netlist" ] || fail "$netlist is missing (make logic builds it)"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in $flow_home"

# FLOW
# Every run starts from an empty folder, so no report of an earlier run is read as this one's.
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" AMEBIAS_ROOT="$root" \
  NUM_CORES=2 finish >"$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# SAME CELLS
# The routed netlist must hold exactly the instances that the analog benches simulate.
cells() {
  grep -E '^\s*sg13g2_\w+\s+\S+\s*\(' "$1" | awk '{print $1, $2}' | sort
}
[ -s "$results/6_final.v" ] || fail "the flow wrote no 6_final.v"
diff <(cells "$netlist") <(cells "$results/6_final.v") >"$work/cells.diff" ||
  { cat "$work/cells.diff" >&2; fail "the routed netlist differs from $netlist"; }

# FINAL LAYOUT
# Timing is checked again with one corner loaded at a time, on the final database and its
# extracted parasitics.
for corner in slow fast; do
  case "$corner" in
    slow) liberty="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_LIBERTY="$liberty" FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/constraint.sdc" \
    FLOW_SPEF="$results/6_final.spef" \
    openroad -exit -no_init -threads 1 -log "$work/sta_$corner.log" "$root/flow/sta.tcl" >/dev/null 2>&1 ||
    { tail -n 20 "$work/sta_$corner.log" >&2; fail "OpenSTA stopped at the $corner corner"; }
done
FLOW_ODB="$results/6_final.odb" \
  openroad -exit -no_init -threads 1 -log "$work/antennas.log" "$root/flow/antennas.tcl" >/dev/null 2>&1 ||
  { tail -n 20 "$work/antennas.log" >&2; fail "check_antennas stopped"; }

# FIGURES
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "${PYTHON:-python3}" -m amebias.flow \
  --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log" \
  --route-metrics "$logs/5_2_route.json" --route-log "$logs/5_2_route.log" \
  --antennas "$work/antennas.log"
