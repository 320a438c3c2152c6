#!/usr/bin/env bash
# SAC logic through the stock OpenROAD flow, then its slack and routing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$work/results/sky130hd/sac_ctrl/base
logs=$work/logs/sky130hd/sac_ctrl/base

# abc can hang under a long TMPDIR, and Python must leave no caches in the flow's folders
export TMPDIR=/tmp PYTHONDONTWRITEBYTECODE=1

fail() { echo "run.sh: $*" >&2; exit 1; }
flow() {
    make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/sac_ctrl/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# flow
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
flow >flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "flow failed, see $work/flow.log"; }

# slack, one corner at a time
for check in setup:max:SLOW_LIB_FILES hold:min:FAST_LIB_FILES; do
    IFS=: read -r name side libraries <<<"$check"
    liberty=$(flow -s "print-$libraries" | sed -n "s/^$libraries: //p")
    [ -n "$liberty" ] || fail "no $libraries in the flow's configuration"
    LIBERTY=$liberty SIDE=$side RESULTS=$results SDC=$root/flow/sac_ctrl/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" >"slack_$name.log" 2>&1 ||
        { tail -n 20 "slack_$name.log" >&2; fail "$name timing failed, see $work/slack_$name.log"; }
    slack=$(sed -n 's/^worst slack = \(-\?[0-9.]\+\)$/\1/p' "slack_$name.log")
    [ -n "$slack" ] || fail "no $name slack in $work/slack_$name.log"
    printf -v "$name" %s "$slack"
done

# detailed router's last count
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors":[[:space:]]*\([0-9]\+\),\?$/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.json"

cells=$(sed -n 's/^[[:space:]]*"finish__design__instance__count__stdcell":[[:space:]]*\([0-9]\+\),\?$/\1/p' "$logs/6_report.json")
area=$(sed -n 's/^[[:space:]]*"finish__design__instance__area__stdcell":[[:space:]]*\([0-9.]\+\),\?$/\1/p' "$logs/6_report.json")
echo "sac_ctrl: $cells cells, $area um^2 of cells" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
