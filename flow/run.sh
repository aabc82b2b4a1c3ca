#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export JACKDAW_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# The stock flow rebuilds only what looks stale, so a new run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="${NUM_CORES:-3}" OR_SEED=42 > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s, results in $work/results"
