#!/bin/bash
# taygeta-sense: the sequencer through the stock OpenROAD flow at $FLOW_HOME
# (sky130hd; flow/config.mk, flow/constraint.sdc), all of it written under
# build/flow. Prints the bench's figures as `name = number`:
#   setup_slack_ns, hold_slack_ns  worst over the slow and fast corners, from
#                                  OpenSTA on the routed, extracted design
#   drc_violations                 the detailed router's violations
# and exits non-zero when a step fails or a report is missing or unread.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"   # the flow writes a few files in its working directory
TIMEFORMAT='flow: %R s wall, %U s user, %S s sys (every step, one thread)'
set +e
time make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
     DESIGN_CONFIG="$root/flow/config.mk" finish > flow.log 2>&1
st=$?
set -e
if [ $st -ne 0 ]; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed ($st; build/flow/flow.log)" >&2
  exit 1
fi

reports=$work/reports/sky130hd/seq/base
slack=$reports/6_corner_slack.rpt
drc=$reports/5_route_drc.rpt
for f in "$slack" "$drc"; do
  [ -f "$f" ] || { echo "flow: no report $f" >&2; exit 1; }
done

# 6_corner_slack.rpt: "setup|hold CORNER SLACK", one line each (final_slack.tcl);
# a slack of 100 ns or more is OpenSTA's "no path" (1e30), an unread line
awk '
  $1 ~ /^(setup|hold)$/ && ($2 == "slow" || $2 == "fast") && NF == 3 &&
  $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ && $3 + 0 < 100 {
    n[$1]++
    if (!($1 in w) || $3 + 0 < w[$1]) w[$1] = $3 + 0
    next
  }
  { print "flow: unread line in 6_corner_slack.rpt: " $0 > "/dev/stderr"; bad = 1 }
  END {
    if (bad || n["setup"] != 2 || n["hold"] != 2) {
      print "flow: 6_corner_slack.rpt does not give both checks at both corners" > "/dev/stderr"
      exit 1
    }
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", w["setup"], w["hold"]
  }' "$slack"

# 5_route_drc.rpt: one "violation type:" entry each; the router's last count in
# its log must agree
v=$(grep -c '^ *violation type:' "$drc" || true)
last=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' \
       "$work/logs/sky130hd/seq/base/5_2_route.log" | tail -n 1)
[ -n "$last" ] || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }
[ "$v" -eq "$last" ] || { echo "flow: 5_route_drc.rpt has $v violations, the router's log $last" >&2; exit 1; }
echo "drc_violations = $v"
