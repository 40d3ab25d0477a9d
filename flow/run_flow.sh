#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh                 Stock OpenROAD flow on husmo_reg
# ==============================================================================
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# The flow is rebuilt from scratch each time, so a stale stage never counts.
rm -rf "$work/orfs"

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" HUSMO_ROOT="$root" \
        WORK_HOME="$work/orfs" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

where=ihp-sg13g2/husmo_reg/base
python3 -m husmo.flow --slack "$work/orfs/reports/$where/husmo_slack.rpt" \
    --route "$work/orfs/logs/$where/5_2_route.json"
