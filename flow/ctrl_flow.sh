#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
export TMPDIR=/tmp
export SLOW_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
work=$PWD/build/ctrl_flow
results=$work/results/sky130hd/bhima_ctrl/base
cores=$(( $(nproc) < 2 ? $(nproc) : 2 ))

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "FAIL: the stock flow stopped (build/ctrl_flow/flow.log)"
  exit 1
fi
echo "stock flow: $((SECONDS - start)) s on $cores cores"

# SLACK AT THE SLOW AND FAST CORNERS, ROUTING VIOLATIONS
RESULTS=$results openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack.log" 2>&1 \
  || { tail -n 20 "$work/slack.log"; echo "FAIL: flow/slack.tcl stopped (build/ctrl_flow/slack.log)"; exit 1; }
grep -E '^(slow corner|fast corner|cells):' "$work/slack.log"
python3 flow/figures.py "$work/logs/sky130hd/bhima_ctrl/base/5_2_route.json" "$work/slack.log"
