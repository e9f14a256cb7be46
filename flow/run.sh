#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 BUILD_FOLDER" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
mkdir -p "$1"
work=$(cd "$1" && pwd)

case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run.sh: $work is inside the source tree; use build/ or a folder outside" >&2; exit 2 ;;
esac

: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"

# FRESH RUN
# ORFS does not rebuild when only the configuration changes, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish
