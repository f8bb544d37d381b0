#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# abc hangs in Yosys where TMPDIR is long.
export TMPDIR=/tmp

# Every run starts empty, so that no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        DUNRING_ROOT="$root" NUM_CORES=3 finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow stopped, see $work/flow.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work"
