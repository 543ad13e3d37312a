#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/dwa/base
logs=$work/logs/ihp-sg13g2/dwa/base
platform=$flow_home/platforms/ihp-sg13g2

for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "no flow in $flow_home" >&2; exit 1; }

# FLOW
# The flow's chatter goes to its own log, so that only the figures reach stdout.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed; see $work/flow.log" >&2
  exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s" >&2

# ROUTE VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PYTHON
)
echo "route_violations = $violations"

# SLACK AT EACH CORNER
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results LIBERTY=$liberty SDC_FILE=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.log" 2>&1 \
    || { cat "$work/slack_$corner.log" >&2; exit 1; }
  grep -E '^(setup|hold)_slack_ns = ' "$work/slack_$corner.log" | sed "s/_slack_ns/_slack_${corner}_ns/"
done
