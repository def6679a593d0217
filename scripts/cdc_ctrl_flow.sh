#!/usr/bin/env bash
# Usage: scripts/cdc_ctrl_flow.sh [RUN_FOLDER], by default build/flow, which is emptied first.
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# ABC hangs under a long TMPDIR when TERM is unset
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

run=$(realpath -m "${1:-build/flow}")
if [ -d "$run" ] && [ ! -e "$run/flow.log" ] && [ -n "$(ls -A "$run")" ]; then
  echo "$run holds files of something other than a flow run; give an empty folder" >&2
  exit 2
fi
rm -rf "$run"
mkdir -p "$run"

started=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/cdc_ctrl/config.mk" WORK_HOME="$run" \
  NUM_CORES=2 finish > "$run/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
  tail -30 "$run/flow.log" >&2
  echo "cdc_ctrl flow failed (exit $status), log in $run/flow.log" >&2
  exit "$status"
fi
echo "cdc_ctrl flow done in $(( $(date +%s) - started )) s, results in $run/results/sky130hd/cdc_ctrl/base"
