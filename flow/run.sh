#!/usr/bin/env bash
# Channel logic through the stock OpenROAD flow on sky130hd, then its violations, slack and current
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
platform_dir=sky130hd/rdo_logic/base

# Tools
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "error: no OpenROAD-flow-scripts at FLOW_HOME=${FLOW_HOME:-}" >&2; exit 1; }
for tool in yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# Flow, then KLayout's DRC of the GDS
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish drc \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

# Power at the typical corner
if ! RESULTS_DIR="$work/results/$platform_dir" REPORTS_DIR="$work/reports/$platform_dir" \
    TYPICAL_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1; then
  tail -n 20 "$work/power.log" >&2
  echo "error: the power report failed, log in $work/power.log" >&2
  exit 1
fi
echo "flow run: $((SECONDS - start)) s, work folder $work"

python3 "$root/flow/reports.py" "$work/reports/$platform_dir" "$work/logs/$platform_dir/6_report.json"
