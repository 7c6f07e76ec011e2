#!/usr/bin/env bash
# regtap_ctrl through the stock flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# start from a clean work folder, so no stage is taken from an older run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run the stock flow from the work folder, so nothing is written into FLOW_HOME
echo "flow: running ORFS in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
echo "flow: done"
