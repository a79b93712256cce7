#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "sequencer.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime"

# the GUI that saves the flow's images wants a private runtime folder, and yosys keeps a history
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR="$work/runtime"
export XDG_STATE_HOME="$work/runtime"

# yosys's abc hangs with a long TMPDIR
TMPDIR=/tmp make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "sequencer.sh: flow failed, log in $work/flow.log" >&2
    exit 1
}
