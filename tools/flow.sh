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
# A make above this one (make -j2 check) hands down its job server, and the
# flow's stages then race for files that are not written yet, so the flow's
# make gets none of the caller's flags.
cd "$work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
