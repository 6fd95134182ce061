#!/usr/bin/env bash
# The sequencer's self-checking bench and reset test, built and run; prints failures and unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/.."
for tool in verilator iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
make -s logic-bench LOGIC_OUT="${SIGNOFF_DIR:-build/logic/bench}"
