#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
jobs=${NUM_CORES:-$(nproc 2>/dev/null || echo 2)}
echo "run_flow: stock flow in $work (log: $work/flow.log)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES="$jobs" finish >"$work/flow.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
  tail -40 "$work/flow.log"
  echo "run_flow: the flow exited $rc"
  exit 1
fi
python3 "$root/tests/logic/logparse.py" flow "$work"
