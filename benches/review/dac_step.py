#!/usr/bin/env python3
"""Overshoot and settling of the bias loop after the two 1-LSB DAC steps of dac_step.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from transmit import MeasureError, need, run  # noqa: E402

STEPS = (10e-6, 12e-6)
SEGMENT = 2e-6
BEFORE = 0.5e-6
FINAL = 0.3e-6


def response(time, values, step):
    """Overshoot in percent of the step and the time to stay within 2 % of it."""
    before = (time > step - BEFORE) & (time < step)
    after = (time > step) & (time < step + SEGMENT)
    final = (time > step + SEGMENT - FINAL) & (time < step + SEGMENT)
    if min(np.count_nonzero(before), np.count_nonzero(after), np.count_nonzero(final)) < 2:
        raise MeasureError(f"too few samples around the step at {step:.3g} s")
    start, end = float(np.mean(values[before])), float(np.mean(values[final]))
    size = end - start
    if size == 0:
        raise MeasureError(f"the step at {step:.3g} s moved nothing")
    share = (values[after] - start) / size
    overshoot = 100 * max(0.0, float(np.max(share)) - 1)
    outside = np.nonzero(np.abs(share - 1) > 0.02)[0]
    settle = float(time[after][outside[-1]] - step) if len(outside) else 0.0
    return size, overshoot, settle


def measure(table):
    need(table, "time", "bline", "icc")
    figures = {}
    for number, step in enumerate(STEPS, 1):
        for name, scale, unit in (("icc", 1e6, "ua"), ("bline", 1e3, "mv")):
            size, overshoot, settle = response(table["time"], table[name], step)
            figures[f"step{number}_{name}_{unit}"] = scale * size
            figures[f"step{number}_{name}_overshoot_pct"] = overshoot
            figures[f"step{number}_{name}_settle_ns"] = 1e9 * settle
    return figures


def main():
    return run("dac_step", measure, os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_step.dat"))


if __name__ == "__main__":
    sys.exit(main())
