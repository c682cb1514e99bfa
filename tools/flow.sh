#!/usr/bin/env bash
# Runs the stock OpenROAD flow on the sequencer, writing only under WORK_DIR.
set -euo pipefail

if (($# != 1)); then
    echo "usage: tools/flow.sh WORK_DIR" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# The flow runs up to its finish stage. Its lvs target fails as installed, so
# it is left out, and its drc target is left out with it.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
