#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    trim search through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"

work=build/flow
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" \
        WORK_HOME="$root/$work" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s" >&2

base=ihp-sg13g2/trim_search/base
results="$work/results/$base"
for f in "$results/6_final.odb" "$results/6_final.spef" "$work/logs/$base/6_report.json" \
         "$work/logs/$base/5_2_route.json"; do
    [ -f "$f" ] || { echo "run_flow: no $f" >&2; exit 1; }
done

# each corner alone, on the flow's routed block and parasitics (flow/corners.tcl)
export SLOW_LIB_FILES="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB_FILES="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
for corner in slow fast; do
    CORNER=$corner RESULTS="$results" openroad -exit -no_init flow/corners.tcl \
        > "$work/corner_$corner.log" 2>&1 \
        || { tail -20 "$work/corner_$corner.log" >&2; echo "run_flow: STA at $corner failed" >&2; exit 1; }
done

# Slack is the worse of the two-corner finish metrics and each corner timed
# alone, since the two-corner session can mix corners on one path.
python3 - "$work" "$base" <<'PY'
import json, re, sys
work, base = sys.argv[1:3]
report = json.load(open(f"{work}/logs/{base}/6_report.json"))
route = json.load(open(f"{work}/logs/{base}/5_2_route.json"))
slack = {"max": [report["finish__timing__setup__ws"]],
         "min": [report["finish__timing__hold__ws"]]}
for corner in ("slow", "fast"):
    text = open(f"{work}/corner_{corner}.log").read()
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)", text, re.M)
        if not found:
            sys.exit(f"run_flow: no {kind} slack at {corner}")
        slack[kind].append(float(found[-1]))
        print(f"run_flow: {corner} {'setup' if kind == 'max' else 'hold'} slack {found[-1]} ns",
              file=sys.stderr)
drc = f"{work}/reports/{base}/5_route_drc.rpt"
try:
    listed = sum(1 for line in open(drc) if line.lstrip().startswith("violation type"))
except FileNotFoundError:
    listed = 0
violations = max(int(route["detailedroute__route__drc_errors"]), listed)
print(f"setup_slack_ns = {min(slack['max']):.4f}")
print(f"hold_slack_ns = {min(slack['min']):.4f}")
print(f"route_violations = {violations}")
PY

if [ "${1:-}" = "--picture" ]; then
    KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" klayout -zz \
        -rd gds="$work/results/$base/6_final.gds" -rd png=doc/trim_search_routed.png \
        -rd width=720 -rd height=720 -rd texts=false -rd hide=0 -r layout/picture.py
fi
