#!/usr/bin/env python3
"""Bias-line step settling."""

import argparse
import os
import sys

import numpy as np

from transmit import SETTLE_TOL_REL, MeasureError, mean, need, read_table, run, settle_time

# The final value is the mean over the end of the record, which must lie after the settling.
FINAL_WINDOW_S = 100e-9


def step_time(time, load):
    """Time at which the drawn current first crosses half of its final value."""
    final = float(load[-1])
    if abs(final) <= 0:
        raise MeasureError("no step in the drawn current")
    crossed = np.nonzero(np.abs(load) >= 0.5 * abs(final))[0]
    index = int(crossed[0])
    if index == 0:
        raise MeasureError("the drawn current is stepped from the first sample")
    fraction = (0.5 * final - load[index - 1]) / (load[index] - load[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def measure_step(table):
    need(table, "time", "icc", "iload")
    time = table["time"]
    start = step_time(time, table["iload"])
    end = float(time[-1])
    if end - start < 2 * FINAL_WINDOW_S:
        raise MeasureError("the record ends too soon after the step")
    final = mean(time, table["icc"], end - FINAL_WINDOW_S, end)
    settled = settle_time(time, table["icc"], start, final)
    if settled is None or start + settled > end - FINAL_WINDOW_S:
        raise MeasureError(f"the bank current is not within {100 * SETTLE_TOL_REL:g} % of its final value "
                           "before the final window")
    before = mean(time, table["icc"], max(time[0], start - FINAL_WINDOW_S), start - 1e-9)
    after = table["icc"][time >= start]
    figures = {
        "settle_ns": 1e9 * settled,
        "iq_before_ma": 1e3 * before,
        "iq_final_ma": 1e3 * final,
        "first_dev_pct": 100 * float(np.max(np.abs(after - final))) / abs(final),
        "step_ma": 1e3 * float(table["iload"][-1]),
    }
    if "bline" in table:
        figures["bline_shift_mv"] = 1e3 * (mean(time, table["bline"], end - FINAL_WINDOW_S, end)
                                           - mean(time, table["bline"], max(time[0], start - FINAL_WINDOW_S),
                                                  start - 1e-9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the bank current after a bias-line step")
    parser.add_argument("bench", choices=("step",))
    parser.add_argument("--data", default="step.dat")
    args = parser.parse_args(argv)
    return run("settling", measure_step, os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data))


if __name__ == "__main__":
    sys.exit(main())
