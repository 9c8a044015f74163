#!/usr/bin/env bash
# reset_hold through the stock OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point to the flow of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
THREADS=${FLOW_THREADS:-2}

# start clean so that no stale result is judged
rm -rf "$WORK"
mkdir -p "$WORK"

# run from synthesis to the final report
echo "flow: synthesis to final report, $THREADS threads" >&2
make -C "$WORK" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" \
  NUM_CORES="$THREADS" \
  finish > "$WORK/make.log" 2>&1 || {
  tail -n 40 "$WORK/make.log" >&2
  echo "flow: make failed, see build/flow/make.log" >&2
  exit 1
}

# time the routed block one corner at a time
RESULTS=$WORK/results/sky130hd/reset_hold/base
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "flow: timing at the $corner corner" >&2
  STA_LIB=$lib STA_RESULTS=$RESULTS \
    openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 || {
    tail -n 20 "$WORK/sta_$corner.log" >&2
    echo "flow: timing failed at the $corner corner" >&2
    exit 1
  }
done
