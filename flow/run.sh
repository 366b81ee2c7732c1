#!/bin/sh
# the kit's stock openroad flow on the modulator, out of tree under build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
mkdir -p "$work"
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" "$@"
