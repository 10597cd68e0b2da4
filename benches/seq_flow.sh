#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
  echo "error: $*" >&2
  exit 1
}

# find the flow and the run folder
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow in $FLOW_HOME"
command -v make >/dev/null || fail "make is not installed"
command -v /usr/bin/python3 >/dev/null || fail "/usr/bin/python3 is not installed"

out=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
log=$out/flow.log
config=$root/flow/sequencer/config.mk

# Empty the work folder first: make would take a stale run's results as current.
rm -rf "$work"
mkdir -p "$work"
: >"$log"

# Run each stage from the work folder, so that nothing lands in the flow's own tree.
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  echo "seq_flow: $stage"
  if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$stage") >>"$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "flow stage $stage failed, log in $log"
  fi
done
echo "seq_flow: flow done in $(( $(date +%s) - start )) s"

logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
results=$work/results/ihp-sg13g2/sequencer/base

# check the flow's products
for file in 6_final.odb 6_final.gds 1_2_yosys.v; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

route_metrics=$logs/5_2_route.json
final_metrics=$logs/6_report.json
drc_report=$reports/5_route_drc.rpt
for file in "$route_metrics" "$final_metrics" "$drc_report"; do
  [ -f "$file" ] || fail "the flow wrote no $file"
done

# The final metrics take the worst path over both corners of the one session.
/usr/bin/python3 - "$route_metrics" "$final_metrics" "$drc_report" <<'PYTHON' || fail "unreadable flow reports"
import json
import math
import re
import sys

route_metrics, final_metrics, drc_report = sys.argv[1:]


def figure(path, key):
    with open(path) as handle:
        metrics = json.load(handle)
    if key not in metrics:
        sys.exit(f"error: {path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"error: {key} in {path} is {value!r}, not a number")
    if abs(value) >= 1e29:
        sys.exit(f"error: {key} in {path} is {value}: no constrained path")
    return value


# cross-check the violation count
violations = figure(route_metrics, "detailedroute__route__drc_errors")
with open(drc_report) as handle:
    listed = len(re.findall(r"^\s*violation type:", handle.read(), re.MULTILINE))
if listed != violations:
    sys.exit(f"error: {drc_report} lists {listed} violations, the metrics {violations}")

setup = figure(final_metrics, "finish__timing__setup__ws")
hold = figure(final_metrics, "finish__timing__hold__ws")

print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PYTHON
