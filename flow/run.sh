#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# stdout carries the figures alone, so every tool writes to a log
fail() {
  echo "flow: $1 failed, see $2" >&2
  exit 1
}

# make lvs fails as installed, so the flow stops at finish and this block has no LVS
start=$SECONDS
orfs finish > "$work/flow.log" 2>&1 || fail "the ORFS flow" "$work/flow.log"
echo "flow: $((SECONDS - start)) s" >> "$work/flow.log"

# routed design, one library corner at a time
for corner in slow fast; do
  orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
    TIMING_CORNER="$corner" TIMING_SDC="$root/flow/constraint.sdc" \
    > "$work/timing_$corner.log" 2>&1 || fail "timing at the $corner corner" "$work/timing_$corner.log"
done

python3 "$root/flow/figures.py" "$work"
