#!/usr/bin/env bash
# tmctl through the stock OpenROAD flow
#
# flow/run.sh [FOLDER], from the project's root: runs OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) on
# rtl/tmctl.sv with flow/config.mk and flow/tmctl.sdc, in FOLDER (default $SIGNOFF_DIR, else build/flow),
# then prints from the flow's own reports of the routed, extracted design:
#   setup_slack_ns, hold_slack_ns   worst over the slow and fast corners, 5 % derate included
#   violations                      detailed-routing DRC plus antenna violations (nets)
# Exits non-zero, saying why, when a step fails or a figure can't be read.
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in FLOW_HOME='${FLOW_HOME:-}'"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A kit under PDK_ROOT='${PDK_ROOT:-}'"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp TERM=${TERM:-dumb}

# a fresh work folder, so that no earlier run's report is read
work=$out/orfs
rm -rf "$work"
logs=$work/logs/sky130hd/tmctl/base
reports=$work/reports/sky130hd/tmctl/base

# up to the final report (extraction and timing); one thread; the GDS is not made
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=1 "$logs/6_report.log") >"$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  fail "the flow stopped; its log is $out/flow.log"
fi

# the final timing must have read both corners' Liberty
for corner in slow fast; do
  grep -q "read_liberty -corner $corner " "$logs/6_report.log" || fail "no $corner Liberty read in $logs/6_report.log"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-routing DRC report $reports/5_route_drc.rpt"

# figures from the flow's metrics: final report (timing) and detailed route (DRC, antenna)
python3 - "$logs" <<'EOF'
import json, math, sys

logs = sys.argv[1]

def metric(step, key):
    path = f"{logs}/{step}.json"
    try:
        with open(path) as f:
            value = json.load(f)[key]
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"flow: no {key} in {path} ({e})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is not a number: {value!r}")
    return value

setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
# an unconstrained design reports an infinite slack as 1e30
for name, value in (("setup", setup), ("hold", hold)):
    if abs(value) >= 1e29:
        sys.exit(f"flow: no constrained {name} path (worst slack {value})")
drc = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(drc) + int(antenna)}")
EOF
