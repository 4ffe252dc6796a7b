#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
for tool in make yosys openroad; do
  command -v $tool > /dev/null || fail "$tool is not on PATH"
done
test -f "$flow_home/Makefile" || fail "no OpenROAD-flow-scripts in $flow_home"

# WORK FOLDER
# Earlier results are removed first, so that a failed step can never leave an old report to be read.
rm -rf "$work/design" "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/sta"
mkdir -p "$work/design" "$work/sta"
cp "$root/flow/config.mk" "$root/flow/trevik_ctrl.sdc" "$root/flow/make_tracks.tcl" "$root/flow/fastroute.tcl" \
  "$root/rtl/trevik_ctrl.sv" "$work/design/"

export TMPDIR=/tmp NUM_CORES=2 FLOW_HOME=$flow_home

# FLOW
echo "flow: OpenROAD-flow-scripts, ihp-sg13g2, log in $work/flow.log"
# The flow stops at its final report, which writes 6_final.spef. The GDS merge is left out because no figure here reads it.
logs=$work/logs/ihp-sg13g2/trevik_ctrl/base
if ! make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" \
  "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/trevik_ctrl/base
reports=$work/reports/ihp-sg13g2/trevik_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  test -f "$file" || fail "missing $file"
done

# ROUTE VIOLATIONS
# The router leaves its report empty when it ends clean, so its count must agree with the router's last summary.
route_violations=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
last_count=$(grep -oP 'Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -n 1 || true)
test -n "$last_count" || fail "no violation count in $logs/5_2_route.log"
if [ -s "$reports/5_route_drc.rpt" ] && [ "$route_violations" -eq 0 ]; then
  fail "unread lines in $reports/5_route_drc.rpt"
fi
[ "$route_violations" -eq "$last_count" ] \
  || fail "the route report lists $route_violations violations and the router's log $last_count"

# TIMING
# 6_final.spef is the flow's own OpenRCX extraction with the platform's one set of rules, read at both corners.
declare -A figure
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! RESULTS_DIR=$results STA_CORNER=$corner STA_LIB=$lib STA_SDC=$work/design/trevik_ctrl.sdc \
    STA_REPORTS=$work/sta openroad -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
    > "$work/sta/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta/sta_$corner.log" >&2
    fail "OpenSTA stopped at the $corner corner, see $work/sta/sta_$corner.log"
  fi
  for name in setup_slack_ns hold_slack_ns cells slew_violations capacitance_violations; do
    value=$(awk -v key="$corner $name" '$1 " " $2 == key && NF == 3 { print $3 }' "$work/sta/sta_$corner.log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name at the $corner corner in $work/sta/sta_$corner.log"
    figure[$corner.$name]=$value
  done
  # An empty timing graph gives an infinite slack.
  for name in setup_slack_ns hold_slack_ns; do
    awk -v slack="${figure[$corner.$name]}" 'BEGIN { exit !(slack < 1e5) }' \
      || fail "no timed path at the $corner corner ($name ${figure[$corner.$name]})"
  done
done

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

# CPU TIME
# The second line of times holds the user and system time of every child, as 3m10.100s 0m13.300s.
times > "$work/times.txt"
cpu_minutes=$(awk 'NR == 2 {
  for (field = 1; field <= 2; field++) { split($field, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.2f", total / 60 }' "$work/times.txt")
[[ $cpu_minutes =~ ^[0-9]+\.[0-9]+$ ]] || fail "no CPU time from times"

echo "route_violations = $route_violations"
echo "setup_slack_ns = $(worst "${figure[slow.setup_slack_ns]}" "${figure[fast.setup_slack_ns]}")"
echo "hold_slack_ns = $(worst "${figure[slow.hold_slack_ns]}" "${figure[fast.hold_slack_ns]}")"
echo "setup_slack_slow_ns = ${figure[slow.setup_slack_ns]}"
echo "setup_slack_fast_ns = ${figure[fast.setup_slack_ns]}"
echo "hold_slack_slow_ns = ${figure[slow.hold_slack_ns]}"
echo "hold_slack_fast_ns = ${figure[fast.hold_slack_ns]}"
echo "slew_violations = $(( figure[slow.slew_violations] + figure[fast.slew_violations] ))"
echo "capacitance_violations = $(( figure[slow.capacitance_violations] + figure[fast.capacitance_violations] ))"
echo "cells = ${figure[slow.cells]}"
echo "cpu_minutes = $cpu_minutes"
