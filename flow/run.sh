#!/usr/bin/env bash
# stb_ctrl through the kit's OpenROAD-flow-scripts, then its routing violations and slacks at both corners
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$PWD/build/flow
results=$work/results/ihp-sg13g2/stb_ctrl/base
reports=$work/reports/ihp-sg13g2/stb_ctrl/base
for tool in make yosys openroad klayout; do
  command -v $tool >/dev/null || fail "missing tool: $tool"
done

# A make above us (make flow, make check) would hand its flags and variables down to the flow's make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# The flow's output goes to a log, because a line of it such as "x = 3" would be read as a figure.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  >"$work/orfs.log" 2>&1 || { tail -n 20 "$work/orfs.log" >&2; fail "ORFS failed (build/flow/orfs.log)"; }
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2
for file in "$results/6_final.odb" "$results/6_final.gds"; do
  [ -s "$file" ] || fail "missing $file"
done

# routing DRC: the router's last report (empty when clean) must agree with the last count in its log
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$work/logs/ihp-sg13g2/stb_ctrl/base/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "the detailed route log gives no violation count"
[ "$logged" -eq "$drc" ] || fail "the route log counts $logged violations, its report $drc"

# one openroad session for each corner
declare -A figure
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/final_$corner.log
  CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb RCX_RULES=$platform/IHP_rcx_patterns.rules \
    CORNER_SPEF=$work/final_$corner.spef openroad -no_init -threads 2 -exit flow/final.tcl >"$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at the $corner corner failed (build/flow/final_$corner.log)"; }
  if sed -n '/^== check_setup/,/^Startpoint/p' "$log" | grep -q '^Warning'; then
    fail "check_setup at the $corner corner is not clean (build/flow/final_$corner.log)"
  fi
  for name in setup_ns hold_ns antenna cells area_um2; do
    value=$(awk -v n="$name" '$1 == "FIGURE" && $2 == n { print $3 }' "$log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name at the $corner corner (build/flow/final_$corner.log)"
    figure[${name}_$corner]=$value
  done
done

# An unconstrained design would report an infinite slack.
for corner in slow fast; do
  for check in setup hold; do
    awk -v s="${figure[${check}_ns_$corner]}" 'BEGIN { exit !(s < 1000) }' || fail "no $check path at the $corner corner"
  done
done

worse() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", a < b ? a : b }'; }
echo "violations = $(( drc + figure[antenna_slow] ))"
echo "slack_slow_ns = $(worse "${figure[setup_ns_slow]}" "${figure[hold_ns_slow]}")"
echo "slack_fast_ns = $(worse "${figure[setup_ns_fast]}" "${figure[hold_ns_fast]}")"
echo "cells = ${figure[cells_slow]}"
echo "area_um2 = ${figure[area_um2_slow]}"
