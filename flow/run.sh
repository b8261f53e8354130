#!/usr/bin/env bash
# ============================================================================
# run.sh                 run the stock ORFS flow on the sequencer
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

# Every run starts empty, so no step is taken from an older run.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow takes one core unless NUM_CORES is set, because on this small block
# two threads cost about 15 % more CPU time and save only 1.5 minutes of wall.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" finish
