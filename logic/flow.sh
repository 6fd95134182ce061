#!/usr/bin/env bash
# hodex_seq through the stock OpenROAD flow (ORFS, sky130hd) at slow and fast Liberty, into WORK (default
# build/flow); prints route_violations, setup_slack_ns and hold_slack_ns from the flow's own metrics
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
command -v openroad >/dev/null || { echo "missing tool: openroad" >&2; exit 1; }

work=${1:-build/flow}
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/logic/flow/config.mk" WORK_HOME="$PWD/$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "the flow failed: $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"
python3 -m hodex.flow "$work"
