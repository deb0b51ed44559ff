#!/bin/sh
# usage: flow/run.sh [WORK_DIR [MAKE_ARGS...]]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
[ $# -gt 0 ] && shift
mkdir -p "$work"
work=$(cd "$work" && pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME

# a parent make's jobserver and -k reach the flow through MAKEFLAGS and break its ordering
unset MAKEFLAGS MFLAGS MAKELEVEL

# yosys-abc can hang with a long TMPDIR
TMPDIR=/tmp
export TMPDIR

exec make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
