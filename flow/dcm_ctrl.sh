#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
orfs=${FLOW_HOME:-/opt/orfs/flow}
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the work folder}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(mkdir -p "$SIGNOFF_DIR/orfs" && cd "$SIGNOFF_DIR/orfs" && pwd)

# FLOW
# Run from the work folder with one thread, so that nothing lands in the flow's own tree.
# The flow's image export needs a runtime folder of its own.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"
cd "$work"
if ! make -f "$orfs/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "dcm_ctrl.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 - "$work" <<'PYTHON'
import json
import pathlib
import sys

base = pathlib.Path(sys.argv[1])
logs = base / "logs/ihp-sg13g2/dcm_ctrl/base"
reports = base / "reports/ihp-sg13g2/dcm_ctrl/base"


def fail(message):
    sys.exit(f"dcm_ctrl.sh: {message}")


def read(path):
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text()


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"no number for {key} in {source}")
    return value


# Violations left by the detailed router: its report and its metric must agree
violations = number(json.loads(read(logs / "5_2_route.json")), "detailedroute__route__drc_errors", "5_2_route.json")
listed = sum(1 for line in read(reports / "5_route_drc.rpt").splitlines() if line.startswith("violation type"))
if listed != violations:
    fail(f"5_route_drc.rpt lists {listed} violations, the router's metric {violations}")

# Worst slack at each corner after routing, with extracted parasitics. The least over both corners
# must match the flow's own figure, which covers every corner of the session.
slack = {}
for line in read(reports / "6_corner_slack.rpt").splitlines():
    try:
        check, corner, value = line.split()
        slack[check, corner] = float(value)
    except ValueError:
        fail(f"6_corner_slack.rpt: unreadable line '{line}'")
final = json.loads(read(logs / "6_report.json"))
worst = {}
for check in ("setup", "hold"):
    corners = [slack.get((check, corner)) for corner in ("slow", "fast")]
    if None in corners:
        fail(f"6_corner_slack.rpt lacks the {check} slack of a corner")
    worst[check] = min(corners)
    flow_figure = number(final, f"finish__timing__{check}__ws", "6_report.json")
    if abs(flow_figure - worst[check]) > 1e-3:
        fail(f"worst {check} slack {worst[check]} over both corners, but {flow_figure} in the flow's metrics")

print(f"route_violations = {violations}")
print(f"setup_slack_ns = {worst['setup']:.4f}")
print(f"hold_slack_ns = {worst['hold']:.4f}")
PYTHON
