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


def trim_record(first_decision=5.5e-6, tau=20e-9, step_volts=3e-3, end=11.5e-6):
    """Synthetic search: the rails ramp from 0, the enable at 0.2 us, six decisions a clock edge apart
    from first_decision, and CAL_DONE on the last of them."""
    time = np.arange(0, end, 2e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, VLOGIC, 0.0)
    cal_en = np.where(time >= 0.2e-6, VLOGIC, 0.0)
    edges = first_decision + 1e-6 * np.arange(6)
    cal_done = np.where(time >= edges[-1] + 1e-9, VLOGIC, 0.0)

    # hold the reset code a step above the threshold, then move one step at each decision
    step = step_volts / SENSE_GAIN
    levels = [THRESHOLD + step] + [THRESHOLD - step * (index % 2) for index in range(6)]
    icc = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        after = time >= edge
        icc[after] = levels[index] + (levels[index + 1] - levels[index]) * (1 - np.exp(-(time[after] - edge) / tau))
    icc *= np.clip(time / 2e-6, 0, 1)

    # 55 mV of comparator input a milliampere about the threshold
    ref = np.full_like(time, 1.7)
    difference = (THRESHOLD - icc) * SENSE_GAIN
    return {
        "time": time, "icc": icc, "clk": clk, "cal_en": cal_en, "cal_done": cal_done,
        "sense": ref + difference, "ref": ref, "vdd": np.full_like(time, 2.0),
        "vddl": np.full_like(time, VLOGIC),
    }


def test_known_search():
    figures = calibration.measure(trim_record())
    assert figures["cycles"] == 11
    assert figures["iq_ma"] == pytest.approx(5.5, abs=1e-6)
    assert figures["iq_untrimmed_ma"] == pytest.approx(1e3 * THRESHOLD + 3 / SENSE_GAIN, abs=1e-6)
    assert figures["settle_lsb"] < 1e-3
    assert figures["iq_threshold_ma"] == pytest.approx(1e3 * THRESHOLD, abs=1e-4)


def test_slow_settling_is_seen():
    # a 1 LSB step with a 300 ns time constant still moves exp(-2.5) - exp(-10/3) in the last quarter
    lsb = 0.01 * 0.3
    figures = calibration.measure(trim_record(tau=300e-9, step_volts=lsb))
    assert figures["settle_lsb"] == pytest.approx(np.exp(-2.5) - np.exp(-10 / 3), rel=0.05)


def test_cycle_count_follows_done():
    assert calibration.measure(trim_record(first_decision=6.5e-6, end=13e-6))["cycles"] == 12


def test_untrimmed_before_the_power_up_fails():
    with pytest.raises(MeasureError):
        calibration.measure(trim_record(first_decision=0.5e-6, end=7e-6))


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
