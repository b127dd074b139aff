#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)

# The flow's tools write scratch files into the current folder, so it is the run folder.
cd "$run"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$run" NUM_CORES=1 finish
