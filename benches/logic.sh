#!/usr/bin/env bash
# Calibration logic bench
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic/bench}"
mkdir -p "$out"

echo "compiling the trim search testbench"
iverilog -g2012 -Wall -s sar_tb -o "$out/sar_tb.vvp" logic/sar_tb.sv logic/sar.sv model/trim_path.sv

echo "running it in Icarus"
vvp -n "$out/sar_tb.vvp" | tee "$out/sar_tb.log"

# require each figure exactly once, as a whole number
for figure in failures unknown_outputs cycles_max; do
    found=$(grep -cE "^$figure = [0-9]+\$" "$out/sar_tb.log" || true)
    if [ "$found" != 1 ]; then
        echo "the testbench printed $figure $found times, expected once" >&2
        exit 1
    fi
done
