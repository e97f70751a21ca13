#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"

iverilog -g2012 -I rtl -o "$work/reset.vvp" -s reset_tb bench/reset_tb.sv rtl/hueptat_trim.sv
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# A run that stopped early prints no figure.
grep -q '^unknown_outputs = [0-9]*$' "$work/reset.log"
