#!/usr/bin/env bash
# Installs what the build and the tests use that a fresh machine may lack.
set -euo pipefail

missing=()
for tool in make patch; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if ((${#missing[@]})); then
    apt-get update
    apt-get install -y --no-install-recommends "${missing[@]}"
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy gdstk matplotlib

# Tools of the machine image, which no registry serves
for tool in ngspice yosys openroad signoff magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
test -d "${PDK_ROOT:-}/sky130A/libs.tech/magic" || { echo "setup: PDK_ROOT holds no sky130A" >&2; exit 1; }
test -f "${FLOW_HOME:-}/Makefile" && test -d "$FLOW_HOME/platforms/sky130hd" \
    || { echo "setup: FLOW_HOME holds no OpenROAD flow for sky130hd" >&2; exit 1; }
yosys -Q -q -p "read_slang $(dirname "$0")/../rtl/sequencer.sv --top sequencer" >/dev/null 2>&1 \
    || { echo "setup: yosys cannot read the sequencer with read_slang" >&2; exit 1; }
python3 -c "import ctypes.util, sys; sys.exit(ctypes.util.find_library('ngspice') is None)" \
    || { echo "setup: libngspice is not installed" >&2; exit 1; }
