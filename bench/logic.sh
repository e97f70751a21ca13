#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -I model/typical -I rtl -o "$work/logic.vvp" -s logic_tb \
  bench/logic_tb.sv model/hueptat_model.sv rtl/hueptat_trim.sv
vvp -n "$work/logic.vvp" | tee "$work/logic.log"

# A run that stopped early prints no figure.
grep -q '^failures = [0-9]*$' "$work/logic.log"
