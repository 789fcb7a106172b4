#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
stage=ihp-sg13g2/allodet_control/base
log=$work/flow.log

fail() {
    echo "error: flow: $*" >&2
    exit 1
}

# every run starts from synthesis, so no report of an earlier run can be read
rm -rf "$work"/{logs,objects,reports,results}/"$stage" "$log"
mkdir -p "$work"

orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# stock flow up to detailed routing; filler cells and the final stage are left out
"${orfs[@]}" "$work/results/$stage/5_2_route.odb" >> "$log" 2>&1 \
    || fail "the flow stopped before the end of detailed routing (build/flow/flow.log)"

"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=6_timing >> "$log" 2>&1 \
    || fail "timing of the routed design failed (build/flow/flow.log)"

# setup_slack_ns and hold_slack_ns are report_worst_slack -max and -min of flow/timing.tcl over
# the slow and fast Liberty corners together, on RCX parasitics of the route and with the SDC's
# 5% derates. route_violations is the detailed router's count after its last iteration, from
# the stage's metrics.
python3 -m allodet.flow "$work/reports/$stage/6_timing.rpt" "$work/logs/$stage/5_2_route.json"
