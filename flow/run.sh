#!/bin/sh
# Ranzo controller through ORFS on sky130hd, then sign-off timing one corner at a time.
# Run from the project root: flow/run.sh WORK_DIR
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi
root=$(pwd)
[ -f "$root/rtl/ranzo_ctrl.sv" ] || { echo "run from the project root" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" RANZO_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
}

orfs finish

# The run target pipes through tee, so a failed script shows only as missing reports.
for corner in slow fast; do
    RANZO_CORNER=$corner orfs run RUN_SCRIPT="$root/flow/timing.tcl" \
        RUN_LOG_NAME_STEM="ranzo_timing_$corner"
done
