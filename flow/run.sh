#!/bin/bash
# Controller through the OpenROAD flow

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Keep every result under WORK_HOME, and two cores for the flow's own threads
echo "running the OpenROAD flow on taiga_ctrl into $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "${@:2}"
