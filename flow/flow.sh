#!/bin/sh
# Logic through OpenROAD-flow-scripts

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
build=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}

mkdir -p "$build"
export TMPDIR=/tmp
cd "$build"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" NUM_CORES=1 "$target"
