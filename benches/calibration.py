#!/usr/bin/env python3
"""Calibration measurements."""

import argparse
import os
import sys

import numpy as np

from transmit import MeasureError, need, read_table, run

CLOCK_PERIOD = 1e-6
LSB_SHARE = 0.01
BITS = 6
# untrimmed current: the reset code, read over this window before the first decision edge
UNTRIMMED_WINDOW = (0.6e-6, 0.1e-6)
TRIMMED_DELAY = 0.3e-6


def rising(time, values, threshold):
    """Times at which values cross threshold upwards, interpolated between samples."""
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(np.mean(values[chosen]))


def measure(table):
    need(table, "time", "icc", "clk", "cal_en", "cal_done", "sense", "ref", "vdd", "vddl")
    time = table["time"]
    threshold = float(np.max(table["vddl"])) / 2

    enables = rising(time, table["cal_en"], threshold)
    if len(enables) != 1:
        raise MeasureError(f"expected one enable edge, found {len(enables)}")
    enable = enables[0]
    done = rising(time, table["cal_done"], threshold)
    done = done[done > enable]
    if len(done) == 0:
        raise MeasureError("CAL_DONE never rose after the enable")
    done = done[0]
    edges = rising(time, table["clk"], threshold)
    cycles = int(np.count_nonzero((edges > enable) & (edges <= done)))

    # The search decides one bit on each of the last six edges up to CAL_DONE. The cycles before the
    # first of them hold the reset code while the rails and the bias come up.
    decisions = edges[(edges > enable) & (edges <= done + 0.5 * CLOCK_PERIOD)][-BITS:]
    if len(decisions) < BITS:
        raise MeasureError(f"only {len(decisions)} clock edges between the enable and CAL_DONE, so not {BITS} decisions")
    first = decisions[0]
    if first - UNTRIMMED_WINDOW[0] < time[0]:
        raise MeasureError("the record starts too late to read the untrimmed current")

    figures = {
        "iq_untrimmed_ma": 1e3 * window_mean(time, table["icc"], first - UNTRIMMED_WINDOW[0],
                                             first - UNTRIMMED_WINDOW[1]),
        "cycles": cycles,
    }
    if time[-1] - done < 2 * TRIMMED_DELAY:
        raise MeasureError("the record ends too soon after CAL_DONE to read the trimmed current")
    figures["iq_ma"] = 1e3 * window_mean(time, table["icc"], done + TRIMMED_DELAY, time[-1])

    # Judge the settling over the last quarter of every cycle that ends in a decision
    difference = table["sense"] - table["ref"]
    lsb = LSB_SHARE * window_mean(time, table["vdd"] - table["ref"], first, done)
    worst = 0.0
    currents = []
    differences = []
    for edge in decisions:
        chosen = (time >= edge - 0.25 * CLOCK_PERIOD) & (time <= edge)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"too few samples in the cycle before {edge:.3g} s")
        worst = max(worst, float(np.ptp(difference[chosen])))
        currents.append(float(np.mean(table["icc"][chosen])))
        differences.append(float(np.mean(difference[chosen])))
    figures["settle_lsb"] = worst / lsb

    # Fit the settled trials for the current at which the comparator input crosses zero
    # The trimmed current lands within one code step of this threshold, so the threshold carries the
    # systematic error of the sense and reference paths without the code quantisation.
    if np.ptp(currents) <= 0:
        raise MeasureError("too few distinct trials to fit the comparator threshold")
    slope, offset = np.polyfit(currents, differences, 1)
    if slope >= 0:
        raise MeasureError("the comparator input does not fall as the current rises")
    figures["iq_threshold_ma"] = 1e3 * (-offset / slope)

    bits = [f"code{bit}" for bit in range(6)]
    if all(name in table for name in bits):
        figures["code"] = sum(1 << bit for bit, name in enumerate(bits) if table[name][-1] > threshold)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration figures from the trim record")
    parser.add_argument("--data", default="trim.dat")
    args = parser.parse_args(argv)

    return run("calibration", measure, os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data))


if __name__ == "__main__":
    sys.exit(main())
