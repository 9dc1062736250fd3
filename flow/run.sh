#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    calibration logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
logs=$work/logs/ihp-sg13g2/calibration/base
reports=$work/reports/ihp-sg13g2/calibration/base
results=$work/results/ihp-sg13g2/calibration/base

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the ORFS flow"
for tool in make openroad yosys python3 timeout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# Yosys's ABC hangs with a long TMPDIR or without TERM.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

orfs() {
    (cd "$work" && timeout -k 10 "$1" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "${@:2}")
}

# ---------------------------------------------------------------------------
# synthesis to final report
# ---------------------------------------------------------------------------
# Every run starts empty, so no figure can come from an earlier run.
rm -rf "$work"
mkdir -p "$work"

status=0
orfs 1200 "$logs/6_report.log" "$results/6_final.sdc" > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped with status $status (124 is the time-out), log in $work/flow.log"
fi

# ---------------------------------------------------------------------------
# slack, each corner alone
# ---------------------------------------------------------------------------
setup=""
hold=""
for corner in slow fast; do
    log=$work/slack_$corner.log
    status=0
    orfs 300 run RUN_SCRIPT="$root/flow/slack.tcl" TIMING_CORNER=$corner \
        RUN_LOG_NAME_STEM=slack_$corner > "$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$log" >&2
        fail "timing at $corner stopped with status $status"
    fi
    corner_setup=$(sed -nE "s/^slack $corner setup (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    corner_hold=$(sed -nE "s/^slack $corner hold (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    [ "$(wc -w <<< "$corner_setup")" -eq 1 ] || fail "no setup slack read at $corner"
    [ "$(wc -w <<< "$corner_hold")" -eq 1 ] || fail "no hold slack read at $corner"
    setup="$setup $corner_setup"
    hold="$hold $corner_hold"
done

# ---------------------------------------------------------------------------
# routing violations
# ---------------------------------------------------------------------------
# The count is the detailed router's own figure for its last iteration, and
# its DRC report must list exactly as many.
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing DRC report"
[ -f "$logs/5_2_route.json" ] || fail "no detailed routing metrics"
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no violation count in the routing metrics"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] ||
    fail "the DRC report lists $listed violations against $violations in the metrics"

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
smallest() {
    tr ' ' '\n' <<< "$1" | grep . | sort -g | head -n 1
}
echo "setup_slack_ns = $(smallest "$setup")"
echo "hold_slack_ns = $(smallest "$hold")"
echo "violations = $violations"
