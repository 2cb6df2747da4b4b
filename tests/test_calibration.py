"""Calibration measurement tests."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import calibration  # noqa: E402
from transmit import MeasureError  # noqa: E402

VLOGIC = 1.2
SENSE_GAIN = 55.0
THRESHOLD = 5.5e-3 + 3e-3 / SENSE_GAIN


def trim_record(done_edge=8, tau=20e-9, step_volts=3e-3, end=12e-6):
    """Synthetic search: enable at 3.2 us, a code step at every clock edge, CAL_DONE after done_edge edges."""
    time = np.arange(0, end, 2e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, VLOGIC, 0.0)
    enable_time = 3.2e-6
    cal_en = np.where(time >= enable_time, VLOGIC, 0.0)
    first_edge = 3.5e-6
    done_time = first_edge + (done_edge - 1) * 1e-6 + 1e-9
    cal_done = np.where(time >= done_time, VLOGIC, 0.0)
    ref = np.full_like(time, 1.7)
    difference = np.zeros_like(time)
    for index in range(done_edge - 1):
        edge = first_edge + index * 1e-6
        after = time >= edge
        difference[after] += step_volts * (-1) ** index * (1 - np.exp(-(time[after] - edge) / tau))

    # move the bank current with each trial, 55 mV of comparator input a milliampere about the threshold
    icc = np.where(time >= enable_time, THRESHOLD - difference / SENSE_GAIN, 5.2e-3)
    return {
        "time": time, "icc": icc, "clk": clk, "cal_en": cal_en, "cal_done": cal_done,
        "sense": ref + difference, "ref": ref, "vdd": np.full_like(time, 2.0),
        "vddl": np.full_like(time, VLOGIC),
    }


def test_known_search():
    figures = calibration.measure(trim_record())
    assert figures["cycles"] == 8
    assert figures["iq_ma"] == pytest.approx(5.5, abs=1e-6)
    assert figures["iq_untrimmed_ma"] == pytest.approx(5.2, abs=1e-6)
    assert figures["settle_lsb"] < 1e-3
    assert figures["iq_threshold_ma"] == pytest.approx(1e3 * THRESHOLD, abs=1e-4)


def test_slow_settling_is_seen():
    # a 1 LSB step with a 300 ns time constant still moves exp(-2.5) - exp(-10/3) in the last quarter
    lsb = 0.01 * 0.3
    figures = calibration.measure(trim_record(tau=300e-9, step_volts=lsb))
    assert figures["settle_lsb"] == pytest.approx(np.exp(-2.5) - np.exp(-10 / 3), rel=0.05)


def test_cycle_count_follows_done():
    assert calibration.measure(trim_record(done_edge=11, end=16e-6))["cycles"] == 11


def test_missing_done_fails():
    record = trim_record()
    record["cal_done"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        calibration.measure(record)


def test_missing_column_fails():
    record = trim_record()
    del record["sense"]
    with pytest.raises(MeasureError):
        calibration.measure(record)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert calibration.main([]) == 1
    assert "iq_ma =" not in capsys.readouterr().out
