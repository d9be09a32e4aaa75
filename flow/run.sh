#!/bin/sh
# Usage: flow/run.sh [WORK_HOME] [TARGET]. The stock ORFS flow on the logic, on two cores.
set -e

flow_dir=$(cd "$(dirname "$0")" && pwd)
work_home=${1:-$flow_dir/../build/flow}
mkdir -p "$work_home"
work_home=$(cd "$work_home" && pwd)

exec make --no-print-directory -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home" NUM_CORES=2 "${2:-finish}"
