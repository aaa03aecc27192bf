#!/bin/sh
# pll_ctrl through the stock ORFS flow
#
# flow/run.sh [WORK]   runs synthesis to the final report in WORK (default build/flow)
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start clean, since a stale result would pass for this run's
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# One thread, as the bench counts one core; the flow's own lvs is not called
echo "ORFS flow for pll_ctrl in $work"
make --no-print-directory -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish
