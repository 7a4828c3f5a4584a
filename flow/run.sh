#!/bin/sh
# sh flow/run.sh, from the project's root
set -e

root=$(pwd)
work=$root/build/flow
orfs="make -s -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk PROJECT_ROOT=$root WORK_HOME=$work NUM_CORES=2"

rm -rf "$work"
mkdir -p "$work"

if ! $orfs finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
test -f "$work/results/sky130hd/sw_encoder/base/6_final.gds"

$orfs run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=figures
