#!/usr/bin/env bash
# rx_logic through the stock flow into the folder given, build/flow by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

# a fresh run every time, and nothing written under FLOW_HOME
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
