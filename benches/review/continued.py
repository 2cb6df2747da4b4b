#!/usr/bin/env python3
"""The tx bench's last step judged at its own stop and again after the drive was held to 3 us.

Reads transmit.dat of tx_continued.sp. The bench's own stop is 550 ns after the last drive change
began; the record goes on to its end. Prints both sets of figures, the settled verdict at the own stop,
the differences that the design review bounds (0.05 dB of Pout, 0.2 points of PAE), and the steps a
period over the held plateau and in the last window.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import transmit  # noqa: E402

OWN_PLATEAU = 550e-9
# The drive ramps between plateaus in 1 ns, and the bench's plateau ends 550 ns after the ramp starts,
# where its fine windows lie (fine_windows.inc).
RAMP = 1e-9


def figures(table, stop):
    late = transmit.window_figures(table, *transmit.window(stop))
    late["pout_dbm"] = transmit.dbm(late["pout_w"])
    late["pae_pct"] = 100 * (late["pout_w"] - late["pin_w"]) / late["pdc_w"]
    return late


def own_stop(table):
    """The bench's own stop in the last plateau, and the plateau's end; the plateau must go on 1 us more."""
    steps = transmit.plateaus(table["time"], table["amp"], OWN_PLATEAU)
    driven = [step for step in steps if step[2] > 0]
    if not driven:
        raise transmit.MeasureError("no drive plateau")
    start, end, _ = driven[-1]
    own = start - RAMP + OWN_PLATEAU
    if end - own < 1e-6:
        raise transmit.MeasureError("the last plateau was not held on")
    return own, end


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = transmit.read_table(os.path.join(folder, "transmit.dat"))
        transmit.need(table, "time", "amp", "src", "rfin", "rfout")
        own, end = own_stop(table)
        at_own = figures(table, own)
        early = figures(table, own - 3 * transmit.LOOP_TAU_S)
        at_end = figures(table, end)
        reasons = transmit.unsettled(early, at_own)
        print(f"own stop at {1e6 * own:.3f} us: Pout {at_own['pout_dbm']:.3f} dBm, PAE {at_own['pae_pct']:.2f} %, "
              + ("settled" if not reasons else "UNSETTLED (" + "; ".join(reasons) + ")"))
        print(f"held to {1e6 * end:.3f} us: Pout {at_end['pout_dbm']:.3f} dBm, PAE {at_end['pae_pct']:.2f} %")
        drive_on = float(table["time"][transmit.np.argmax(table["amp"] > 0)])
        print(f"drive_us = {1e6 * (end - drive_on):.4g}")
        held_start = own - OWN_PLATEAU + RAMP
        print(f"steps_per_period = {transmit.steps_per_period(table['time'], held_start, end):.4g}")
        print(f"steps_per_period_window = {transmit.steps_per_period(table['time'], *transmit.window(end)):.4g}")
        print(f"pout_change_db = {at_end['pout_dbm'] - at_own['pout_dbm']:.4g}")
        print(f"pae_change_points = {at_end['pae_pct'] - at_own['pae_pct']:.4g}")
        for name in ("bline", "vb2"):
            print(f"{name}_change_mv = {1e3 * (at_end[name] - at_own[name]):.4g}")
        print(f"icc_change_pct = {100 * (at_end['icc'] - at_own['icc']) / at_own['icc']:.4g}")
    except transmit.MeasureError as error:
        print(f"continued: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
