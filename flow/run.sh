#!/usr/bin/env bash
# ==============================================================================
# run.sh    Stock ORFS asap7 flow on lonar_top
# ==============================================================================
# usage: flow/run.sh WORK [TARGET]   (TARGET: finish by default, or synth, floorplan, ...)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
target="${2:-finish}"

export LONAR_ROOT="$root"
export FLOW_HOME="${FLOW_HOME:?FLOW_HOME is not set}"
export NUM_CORES="${NUM_CORES:-4}"
# OpenROAD's threads sleep rather than spin while they wait for each other,
# so that a step's CPU time is its work when the cores are shared.
export OMP_WAIT_POLICY="${OMP_WAIT_POLICY:-PASSIVE}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     ${LONAR_SDC:+SDC_FILE="$LONAR_SDC"} "$target"
