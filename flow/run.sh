#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
for variable in FLOW_HOME PDK_ROOT; do
    [ -n "${!variable:-}" ] || { echo "flow: $variable is not set"; exit 1; }
done
started=$SECONDS

# STOCK FLOW
# The stock Makefile does not rebuild on a changed config.mk, so every run starts afresh.
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/darsa_bist
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
results=$work/results/sky130hd/darsa_bist/base
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "flow: no $file"; exit 1; }
done

# TIMING
# One session for each corner, with only that corner's Liberty from config.mk loaded.
for corner in SLOW FAST; do
    liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-${corner}_LIB_FILES" \
        | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -f "$liberty" ] || { echo "flow: no Liberty for the ${corner,,} corner"; exit 1; }
    FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit flow/report.tcl >"$work/timing_${corner,,}.log" 2>&1 \
        || { tail -20 "$work/timing_${corner,,}.log"; echo "flow: timing at ${corner,,} failed"; exit 1; }
done

# FIGURES
python3 - "$work" <<'PY'
import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])


def figure(text, name):
    values = re.findall(rf"^{name} = (-?\d+\.\d+)$", text, re.M)
    if len(values) != 1:
        sys.exit(f"flow: {name} not found once in the timing report")
    return float(values[0])


metrics = json.loads((work / "logs/sky130hd/darsa_bist/base/5_2_route.json").read_text())
violations = metrics.get("detailedroute__route__drc_errors")
if not isinstance(violations, int):
    sys.exit("flow: the detailed router's violation count is missing")
corners = [(work / f"timing_{name}.log").read_text() for name in ("slow", "fast")]
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(figure(text, 'setup_slack_ns') for text in corners):.3f}")
print(f"hold_slack_ns = {min(figure(text, 'hold_slack_ns') for text in corners):.3f}")
PY
echo "flow: $((SECONDS - started)) s"
