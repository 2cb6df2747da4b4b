#!/usr/bin/env python3
"""Residue of every trial of a co-simulated calibration, and the logic levels at the end.

Reads trim.dat of a trim-like deck. A trial's residue is sense - ref just before the clock
edge that decides it, in millivolts and in LSB, the LSB being the change of sense - ref between
the last two trial codes. A code bit or CAL_DONE that ends more than 10 % of the logic rail away
from both rails counts as unknown.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from transmit import MeasureError, need, run  # noqa: E402

CLOCK_PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
BEFORE_EDGE = 20e-9


def code_at(table, index, threshold):
    return sum(1 << bit for bit in range(6) if table[f"code{bit}"][index] > threshold)


def trials(table):
    need(table, "time", "cal_en", "cal_done", "sense", "ref", "vddl",
         *[f"code{bit}" for bit in range(6)])
    time = table["time"]
    threshold = float(np.max(table["vddl"])) / 2
    enabled = np.nonzero(table["cal_en"] > threshold)[0]
    if len(enabled) == 0:
        raise MeasureError("CAL_EN never rose")
    start = time[enabled[0]]
    rows = []
    edge = FIRST_EDGE + CLOCK_PERIOD * np.ceil((start - FIRST_EDGE) / CLOCK_PERIOD)
    while edge + CLOCK_PERIOD < time[-1]:
        edge += CLOCK_PERIOD
        index = np.searchsorted(time, edge - BEFORE_EDGE)
        rows.append((edge, code_at(table, index, threshold), 1e3 * (table["sense"][index] - table["ref"][index]),
                     table["cal_done"][index] > threshold))
        if rows[-1][3]:
            break
    return rows


def measure(table):
    rows = trials(table)
    if not rows or not rows[-1][3]:
        raise MeasureError("CAL_DONE never rose")
    # CAL_DONE rises on the last decision, so the six rows before the last are the trials
    decided = rows[:-1][-6:]
    if len(decided) < 3:
        raise MeasureError("fewer than three trials before CAL_DONE")
    last, before = decided[-1], decided[-2]
    if abs(last[1] - before[1]) != 1:
        raise MeasureError("the last two trials are not one code apart, so no LSB is read")
    lsb_mv = abs(last[2] - before[2])
    for edge, code, residue, _ in decided:
        print(f"trial at {1e6 * edge:5.2f} us: code {code:2d}, sense - ref {residue:+8.3f} mV "
              f"({residue / lsb_mv:+7.3f} LSB)")
    vlogic = float(np.max(table["vddl"]))
    ends = {name: float(table[name][-1]) for name in ["cal_done"] + [f"code{bit}" for bit in range(6)]}
    unknown = [name for name, level in ends.items() if 0.1 * vlogic < level < 0.9 * vlogic]
    return {
        "lsb_mv": lsb_mv,
        "last_residue_lsb": last[2] / lsb_mv,
        "final_code": code_at(table, len(table["time"]) - 1, vlogic / 2),
        "unknown_outputs": len(unknown),
    }


def main():
    return run("residue", measure, os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim.dat"))


if __name__ == "__main__":
    sys.exit(main())
