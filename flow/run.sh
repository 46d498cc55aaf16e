#!/bin/bash
# usage: flow/run.sh [WORK_HOME], default build/flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$project/build/flow}" && cd "${1:-$project/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# signoff starts its benches with OMP_NUM_THREADS=1, which plain nproc honours, so the
# thread count comes from the machine
export TMPDIR=/tmp
flow=(make -f "$flow_home/Makefile"
  DESIGN_CONFIG="$project/flow/config.mk"
  FLOW_HOME="$flow_home"
  WORK_HOME="$work"
  FLOW_VARIANT=base
  NUM_CORES="${NUM_CORES:-$(nproc --all)}")

# a fresh run each time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# make runs in the work folder, where openroad leaves its scratch files
cd "$work"
"${flow[@]}"

# each corner's timing on the routed block, with its own Liberty alone
reports=$work/reports/sky130hd/capture/base
for corner in slow fast; do
  "${flow[@]}" run RUN_SCRIPT="$project/flow/corners.tcl" RUN_LOG_NAME_STEM="6_corner_$corner" CORNER="$corner"
  grep -q "^end of the $corner report" "$reports/6_corner_$corner.rpt"
done
