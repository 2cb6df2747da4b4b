"""Tests of the review script that judges the tx deck's last step at its own stop."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "review"))
import continued  # noqa: E402

PERIOD = 1 / continued.transmit.F0


def ramped_drive(hold_s, ramp_start=100e-9):
    """Zero drive, a 1 ns ramp from ramp_start, then a plateau held for hold_s."""
    time = np.arange(0, ramp_start + hold_s, PERIOD / 8)
    amp = np.clip((time - ramp_start) / 1e-9, 0.0, 1.0) * 0.63
    return {"time": time, "amp": amp}


def test_own_stop_counts_from_the_ramp_start():
    own, end = continued.own_stop(ramped_drive(2e-6))
    assert own == pytest.approx(100e-9 + 550e-9, abs=PERIOD)
    assert end == pytest.approx(2.1e-6, abs=PERIOD)


def test_a_plateau_not_held_on_fails():
    with pytest.raises(continued.transmit.MeasureError):
        continued.own_stop(ramped_drive(0.9e-6))


def test_no_drive_fails():
    table = ramped_drive(2e-6)
    table["amp"] = np.zeros_like(table["time"])
    with pytest.raises(continued.transmit.MeasureError):
        continued.own_stop(table)
