#!/usr/bin/env bash
# Gavra correction logic through the stock flow
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$flow_dir")"
run_dir="${1:-${SIGNOFF_DIR:-}}"
[ -n "$run_dir" ] || { echo "usage: flow/run.sh RUN_FOLDER (or set SIGNOFF_DIR)"; exit 2; }
mkdir -p "$run_dir"
run_dir="$(cd "$run_dir" && pwd)"
case "$run_dir/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run folder $run_dir lies among the sources"; exit 2 ;;
esac
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$flow_home/Makefile" ] || { echo "missing flow: $flow_home/Makefile"; exit 1; }
for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# run the stock flow out of tree, on one core
echo "flow: $flow_home, run folder: $run_dir"
cd "$run_dir"
rm -rf logs objects reports results
make_args=(
    -f "$flow_home/Makefile"
    FLOW_HOME="$flow_home"
    DESIGN_CONFIG="$flow_dir/config.mk"
    WORK_HOME="$run_dir"
    NUM_CORES=1
    OPENROAD_EXE="$(command -v openroad)"
    YOSYS_EXE="$(command -v yosys)"
)
for step in synth floorplan place cts route finish; do
    echo "step: $step"
    if ! make "${make_args[@]}" "$step" >"$run_dir/make_$step.log" 2>&1; then
        tail -n 30 "$run_dir/make_$step.log"
        echo "step $step failed, log in $run_dir/make_$step.log"
        exit 1
    fi
done

# read the final reports
echo "reading reports"
base="ihp-sg13g2/gavra_correct/base"
python3 - "$run_dir/logs/$base" "$run_dir/reports/$base" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])


def fail(message):
    print(f"flow report: {message}")
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def metric(path, key):
    value = json.loads(read(path)).get(key)
    if not isinstance(value, (int, float)):
        fail(f"no number for {key} in {path}")
    return value


# slack of each corner, written by the final report's hook
slacks = {}
for line in read(reports / "6_corners.rpt").splitlines():
    match = re.fullmatch(r"(setup|hold) (slow|fast) (-?\d+\.\d+)", line.strip())
    if not match:
        fail(f"unparsed line in 6_corners.rpt: {line!r}")
    slacks[match[1], match[2]] = float(match[3])
if len(slacks) != 4:
    fail(f"6_corners.rpt holds {len(slacks)} of 4 slacks")
for (check, corner), slack in sorted(slacks.items()):
    print(f"{check}_{corner}_ns = {slack:.4f}")
print(f"slack_ns = {min(slacks.values()):.4f}")

# routing violations after detailed routing
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
listed = read(reports / "5_route_drc.rpt").count("violation type:")
print(f"violations = {max(int(violations), listed)}")

# area and cell count of the final design
final = logs / "6_report.json"
print(f"area_um2 = {metric(final, 'finish__design__die__area'):.1f}")
print(f"core_area_um2 = {metric(final, 'finish__design__core__area'):.1f}")
print(f"cell_area_um2 = {metric(final, 'finish__design__instance__area__stdcell'):.1f}")
print(f"cells = {metric(final, 'finish__design__instance__count__stdcell')}")

# total power at each corner from the final report
powers = {}
corner = None
for line in read(reports / "6_finish.rpt").splitlines():
    if line.startswith("Corner: "):
        corner = line.split()[1]
    elif corner and line.startswith("Total"):
        try:
            powers[corner] = float(line.split()[4])
        except (IndexError, ValueError):
            fail(f"unparsed power line: {line!r}")
        corner = None
if set(powers) != {"slow", "fast"}:
    fail(f"power found for {sorted(powers)}, not for slow and fast")
for corner, power in sorted(powers.items()):
    print(f"power_{corner}_mw = {power * 1e3:.4f}")
print(f"power_mw = {max(powers.values()) * 1e3:.4f}")
PYTHON
