#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow/orfs

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no OpenROAD-flow-scripts Makefile in FLOW_HOME ($FLOW_HOME)" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" LYNROW_ROOT="$root" \
    "$work/logs/sky130hd/lynrow_logic/base/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 -m lynrow.flow_report "$work"
