#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

design=lonmdac_logic
platform=ihp-sg13g2
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# an integer metric from the flow's json; a step can write one twice, and the last counts
metric() {
  local value
  value=$(grep -o "\"$2\": *-\?[0-9]\+" "$1" | tail -n 1 | sed 's/.*: *//') || true
  [[ $value =~ ^[0-9]+$ ]] || fail "no count $2 in $1"
  echo "$value"
}

orfs() {
  (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$flow_home" WORK_HOME="$work" "$@")
}

setting() {
  local value
  value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
  [[ -n $value ]] || fail "the flow sets no $1"
  echo "$value"
}

# stock flow from a clean start
for dir in logs objects reports results; do
  rm -rf "${work:?}/$dir/$platform/$design"
done
rm -f "$work"/slack_*.log
orfs > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [[ -s $file ]] || fail "missing $file"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# routing, antenna and electrical violations
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[[ $drc == "$listed" ]] || fail "the router counts $drc violations and its report lists $listed"
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
slew=$(metric "$logs/6_report.json" finish__timing__drv__max_slew)
capacitance=$(metric "$logs/6_report.json" finish__timing__drv__max_cap)
fanout=$(metric "$logs/6_report.json" finish__timing__drv__max_fanout)

# slack with each corner's liberty loaded alone
sdc=$(setting SDC_FILE)
setup=
hold=
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  log=$work/slack_$corner.log
  LONMDAC_LIBERTY=$liberty LONMDAC_RESULTS=$results LONMDAC_SDC=$sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$log" 2>&1 ||
    fail "timing at the $corner corner stopped, see $log"
  for name in setup hold; do
    value=$(sed -n "s/^figure ${name}_slack_ns //p" "$log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $name slack in $log"
    current=${!name}
    if [[ -z $current ]] || awk -v a="$value" -v b="$current" 'BEGIN { exit !(a < b) }'; then
      printf -v "$name" '%s' "$value"
    fi
  done
done

echo "violations = $((drc + antenna + slew + capacitance + fanout))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
