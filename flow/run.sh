#!/bin/sh
# the stock flow on the logic in a run folder of its own: flow/run.sh FOLDER [TARGET]
set -e
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
exec make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" "${2:-route}"
