#!/usr/bin/env bash
# The calibration logic (logic/sar.sv) through the stock ORFS flow on ihp-sg13g2: routed and
# filled, then timed by OpenSTA at the slow and the fast corner one at a time. Progress goes
# to stderr; stdout gets three lines: violations, slack_slow_ns, slack_fast_ns.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

out="${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}"
out="${out:-build/flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

say() { echo "flow: $*" >&2; }
fail() { say "FAILED: $*"; exit 1; }
trap 'say "FAILED: line $LINENO: $BASH_COMMAND"' ERR

# ORFS and its tools: yosys and openroad in its install folder, else on PATH; klayout on PATH
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS at FLOW_HOME=$FLOW_HOME"
for bin in "$FLOW_HOME"/../tools/install/{yosys,OpenROAD,klayout}/bin; do
    if [ -d "$bin" ]; then PATH="$(cd "$bin" && pwd):$PATH"; fi
done
export PATH
export HOME="${HOME:-$(mktemp -d)}"
export TMPDIR=/tmp   # yosys-abc hangs on a long TMPDIR
for tool in yosys openroad klayout make python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

export SAR_ROOT="$root"
# Two threads, on every machine: more gain nothing on ~60 cells, their busy-waits cost much under
# load, and a fixed count keeps the placement, and so the figures, the same from machine to machine
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2)
var() { "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }
results=$(var RESULTS_DIR) && reports=$(var REPORTS_DIR) && logs=$(var LOG_DIR) \
    || fail "ORFS could not read flow/config.mk"
[ -n "$results" ] && [ -n "$reports" ] && [ -n "$logs" ] || fail "ORFS names no results folder"

# A fresh run each time: the flow is short, and a partial rebuild may keep stale results
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/sta_* "$out"/sar.spef
log="$out/flow.log"
: > "$log"
say "ORFS $FLOW_HOME, platform ihp-sg13g2, into $out (log $log)"
TIMEFORMAT="flow: whole ORFS flow took %R s wall, %U s user + %S s system CPU"
time {
    for stage in synth floorplan place cts route; do
        say "stage $stage"
        "${orfs[@]}" "$stage" >>"$log" 2>&1 || { tail -n 30 "$log" >&2; fail "ORFS stage $stage (see $log)"; }
    done
}
odb="$results/5_route.odb"
[ -f "$odb" ] || fail "missing $odb"

TIMEFORMAT="flow: extraction and timing took %R s wall, %U s user + %S s system CPU"
time {
    export SAR_ODB="$odb" SAR_SDC="$root/flow/constraint.sdc" SAR_SPEF="$out/sar.spef"
    SAR_RCX_RULES=$(var RCX_RULES) && [ -f "$SAR_RCX_RULES" ] || fail "the platform names no RCX rules"
    export SAR_RCX_RULES
    say "extracting the routed parasitics ($SAR_RCX_RULES)"
    openroad -exit -no_init -no_splash "$root/flow/extract.tcl" >"$out/sta_extract.log" 2>&1 \
        || { tail -n 20 "$out/sta_extract.log" >&2; fail "extraction (see $out/sta_extract.log)"; }
    [ -s "$SAR_SPEF" ] || fail "extraction wrote no $SAR_SPEF"

    for corner in slow fast; do
        libs=$(var "${corner^^}_LIB_FILES") && [ -n "$libs" ] || fail "the platform names no $corner Liberty"
        say "timing at the $corner corner: $libs"
        SAR_CORNER="$corner" SAR_LIBS="$libs" SAR_REPORT="$out/sta_$corner.rpt" \
            openroad -exit -no_init -no_splash "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 \
            || { tail -n 20 "$out/sta_$corner.log" >&2; fail "timing at $corner (see $out/sta_$corner.log)"; }
    done
}

say "reading the reports"
python3 "$root/flow/figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --antenna "$reports/drt_antennas.log" \
    --slow "$out/sta_slow.rpt" --fast "$out/sta_fast.rpt" || fail "the reports could not be read"
say "done in $SECONDS s wall"
