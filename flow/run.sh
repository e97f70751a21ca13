#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

setting() {
  local value
  value=$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || { echo "the flow does not set $1" >&2; exit 1; }
  echo "$value"
}

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$SECONDS
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

# TIMING
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
RESULTS=$results SDC=$(setting SDC_FILE) SLOW_LIB=$(setting SLOW_LIB_FILES) FAST_LIB=$(setting FAST_LIB_FILES) \
  sta -no_splash -exit flow/timing.tcl >"$work/timing.rpt" 2>&1

# FIGURES
python3 flow/figures.py "$work/timing.rpt" "$logs/5_2_route.log" "$logs/6_report.json"
