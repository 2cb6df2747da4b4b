#!/usr/bin/env python3
"""Overshoot and settling of the bias loop after the two 1-LSB DAC steps of dac_step.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from transmit import MeasureError, need, read_table  # noqa: E402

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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "dac_step.dat"))
        need(table, "time", "bline", "icc")
        for number, step in enumerate(STEPS, 1):
            for name, scale, unit in (("icc", 1e6, "uA"), ("bline", 1e3, "mV")):
                size, overshoot, settle = response(table["time"], table[name], step)
                print(f"step{number}_{name}_{unit.lower()} = {scale * size:.4g}")
                print(f"step{number}_{name}_overshoot_pct = {overshoot:.3g}")
                print(f"step{number}_{name}_settle_ns = {1e9 * settle:.4g}")
    except MeasureError as error:
        print(f"dac_step: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
