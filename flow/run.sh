#!/usr/bin/env bash
# tia_ctrl from RTL to a routed layout with the stock flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

rm -rf "$work"
mkdir -p "$work"
export PROJECT_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

# The routed netlist must pass the RTL's own testbenches, or its slack says
# nothing about the controller.
results=$work/results/ihp-sg13g2/tia_ctrl/base
if ! python3 "$root/rtl/tb/logic_bench.py" --netlist "$results/6_final.v" --work "$work/netlist"; then
  echo "flow: the routed netlist fails the logic testbenches" >&2
  exit 1
fi

python3 "$root/flow/flow_figures.py" "$work"
