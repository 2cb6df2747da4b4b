#!/usr/bin/env python3
"""Drive sweep of the PA model in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

MODEL_DIR = os.path.dirname(os.path.abspath(__file__))
SOURCES = (os.path.join(MODEL_DIR, "pa_model.sv"), os.path.join(MODEL_DIR, "pa_sweep_tb.sv"))
TOP = "pa_sweep_tb"
DEFAULT_BUILD = os.path.join(os.path.dirname(MODEL_DIR), "build", "model")
DEFAULT_POINTS = 281
TOOL_TIMEOUT_S = 60

SWEEP_HEADER = ["pavs_dbm", "pout_dbm", "phase_deg", "h2_dbc", "h3_dbc", "pin_dbm", "pdc_mw", "pae_pct"]
SUMMARY = ("points", "pae_peak_pct", "pae_peak_drive_dbm", "pout_at_peak_dbm", "am_pm_deg")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(RuntimeError):
    pass


def run_tool(command):
    """Run one tool, echo its output and return its exit code and output."""
    print("+ " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError as error:
        raise SweepError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{command[0]} did not finish within {TOOL_TIMEOUT_S} s") from error
    sys.stdout.write(result.stdout)
    sys.stdout.flush()
    return result.returncode, result.stdout


def compile_bench(build):
    """Compile the testbench into build and return the image path."""
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, TOP + ".vvp")

    # Compile under a private name and rename, so that sweeps run in parallel never load a half-written image.
    handle, partial = tempfile.mkstemp(dir=build, prefix=TOP + ".", suffix=".part")
    os.close(handle)
    try:
        code, _ = run_tool(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", partial, *SOURCES])
        if code != 0:
            raise SweepError(f"iverilog exited with {code}")
        os.replace(partial, image)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return image


def parse_summary(output):
    """Return the five summary values of a testbench run, each given exactly once."""
    summary = {}
    for name in SUMMARY:
        lines = [line.strip() for line in output.splitlines() if line.strip().split(" ", 1)[0] == name]
        if len(lines) != 1:
            raise SweepError(f"summary line '{name}' found {len(lines)} times, expected once")
        pattern = r"\d+" if name == "points" else NUMBER
        match = re.fullmatch(re.escape(name) + r" = (" + pattern + r")", lines[0])
        if not match:
            raise SweepError(f"garbled summary line: {lines[0]}")
        value = int(match.group(1)) if name == "points" else float(match.group(1))
        if not math.isfinite(value):
            raise SweepError(f"summary value is not finite: {lines[0]}")
        summary[name] = value
    return summary


def check_sweep(path, points):
    """Check that a sweep file has its header and exactly points rows of finite numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != SWEEP_HEADER:
        raise SweepError(f"{path}: header is not '{' '.join(SWEEP_HEADER)}'")
    rows = lines[1:]
    for number, row in enumerate(rows, start=1):
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise SweepError(f"{path}: row {number} is not numeric: {' '.join(row)}") from error
        if len(values) != len(SWEEP_HEADER) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: row {number} is not {len(SWEEP_HEADER)} finite numbers")
    if len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} rows, expected {points}")


def run_sweep(table, sweep, points=DEFAULT_POINTS, build=DEFAULT_BUILD):
    """Sweep the model of table over points drives into the file sweep and return the summary."""
    image = compile_bench(build)
    code, output = run_tool(["vvp", "-n", image, f"+table={table}", f"+sweep={sweep}", f"+points={points}"])

    # judge the run
    errors = re.findall(r"^(?:FATAL|ERROR):.*$", output, re.MULTILINE)
    if code != 0 or errors:
        raise SweepError(f"vvp exited with {code}" + "".join(f"\n{line}" for line in errors))
    summary = parse_summary(output)
    if summary["points"] != points:
        raise SweepError(f"testbench ran {summary['points']} points, expected {points}")
    check_sweep(sweep, points)
    print(f"sweep: {points} rows in {sweep}", flush=True)
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="model table of one corner")
    parser.add_argument("sweep", help="sweep file to write")
    parser.add_argument("--points", type=int, default=DEFAULT_POINTS)
    parser.add_argument("--build", default=DEFAULT_BUILD, help="folder for the compiled testbench")
    arguments = parser.parse_args()
    try:
        run_sweep(arguments.table, arguments.sweep, arguments.points, arguments.build)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
