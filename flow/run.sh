#!/bin/sh
# trim_sar through the kit's stock flow for sky130hd, into build/flow
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/make.log" 2>&1 || {
    tail -30 "$work/make.log"
    exit 1
}
