#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"

work=build/adder
rm -rf "$work"
mkdir -p "$work"

status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the OpenROAD flow stopped with exit code $status (log in $work/flow.log)" >&2
  exit 1
fi

python3 tools/adder_flow.py "$work"
