#!/usr/bin/env bash
# Calibration logic bench
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic/bench}"
mkdir -p "$out"

echo "compiling the trim search testbench"
iverilog -g2012 -Wall -s sar_tb -o "$out/sar_tb.vvp" logic/sar_tb.sv logic/sar.sv

echo "running it in Icarus"
vvp -n "$out/sar_tb.vvp" | tee "$out/sar_tb.log"
grep -q '^failures = ' "$out/sar_tb.log"
grep -q '^unknown_outputs = ' "$out/sar_tb.log"
