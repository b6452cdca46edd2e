#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  OpenROAD flow of mt_cal, slow and fast corners
# ---------------------------------------------------------------------------
# usage: flow/run.sh [WORK [TARGET]]
# Every work file goes under WORK (default build/flow): logs/, objects/,
# reports/ and results/ of ORFS, nothing into FLOW_HOME or the sources.
# TARGET is the flow's last step, finish unless given (synth for the
# netlist of the logic bench's gate-level reset test).
# The flow's 'make lvs' fails as installed and is left out.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
target=${2:-finish}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}

# fresh run
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

cd "$work"
make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="$cores" \
    "$target" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}
