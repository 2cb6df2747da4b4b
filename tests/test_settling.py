"""Settling measurement tests."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settling  # noqa: E402
import transmit  # noqa: E402

F0 = transmit.F0


def step_record(tau=60e-9, dip=0.7, step_at=1e-6, stop=3e-6, sample=0.5e-9, sign=-1.0):
    """Bank current that jumps by dip and returns to 5.5 mA with one time constant."""
    time = np.arange(0.0, stop, sample)
    after = np.clip(time - step_at, 0.0, None)
    icc = 5.5e-3 * (1 + sign * dip * np.exp(-after / tau) * (time >= step_at))
    iload = np.where(time >= step_at, 0.14e-3, 0.0)
    return {"time": time, "icc": icc, "iload": iload, "bline": np.full_like(time, 0.85)}


def test_single_pole_settles_in_its_log_ratio():
    # 0.7 to 0.05 % is ln(1400) = 7.24 time constants
    for tau in (30e-9, 60e-9):
        figures = settling.measure_step(step_record(tau=tau))
        assert figures["settle_ns"] == pytest.approx(1e9 * tau * math.log(0.7 / 5e-4), rel=0.01)
        assert figures["first_dev_pct"] == pytest.approx(70, rel=0.01)
        assert figures["step_ma"] == pytest.approx(0.14)


def test_overshoot_and_undershoot_read_alike():
    low = settling.measure_step(step_record(sign=-1.0))
    high = settling.measure_step(step_record(sign=1.0))
    assert low["settle_ns"] == pytest.approx(high["settle_ns"], rel=1e-3)


def test_slow_tail_is_caught():
    table = step_record(tau=60e-9)
    time = table["time"]
    after = np.clip(time - 1e-6, 0.0, None)
    # a 0.3 % doublet that decays with 1.2 us, as a filtered helper device makes
    table["icc"] = table["icc"] - 5.5e-3 * 0.003 * np.exp(-after / 1.2e-6) * (time >= 1e-6)
    assert settling.measure_step(table)["settle_ns"] > 1000
    table["time"] = table["time"][:1500]
    table = {name: values[:1500] for name, values in table.items()}
    with pytest.raises(transmit.MeasureError):
        settling.measure_step(table)


def test_missing_or_flat_inputs_fail(tmp_path, monkeypatch):
    table = step_record()
    del table["iload"]
    with pytest.raises(transmit.MeasureError, match="missing"):
        settling.measure_step(table)
    flat = step_record()
    flat["iload"] = np.zeros_like(flat["time"])
    with pytest.raises(transmit.MeasureError, match="no step"):
        settling.measure_step(flat)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "step.dat").write_text(" time icc iload\n 0 1 0\n 1e-9 garbled 1\n")
    assert settling.main(["step"]) == 1


def envelope_record(taus, step_s=700e-9, quiet_s=300e-9, points_per_period=32):
    """Drive plateaus whose supply current settles with one time constant each, under a carrier ripple."""
    edges = [quiet_s + index * step_s for index in range(len(taus) + 1)]
    time = np.arange(0.0, edges[-1], 1 / F0 / points_per_period)
    amp = np.zeros_like(time)
    icc = np.full_like(time, 5.5e-3)
    level = 5.5e-3
    for index, tau in enumerate(taus):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        target = 10e-3 + 2e-3 * index
        amp[inside] = 0.3 + 0.1 * index
        icc[inside] = target + (level - target) * np.exp(-(time[inside] - edges[index]) / tau)
        level = target
    amp[-1] = amp[-2]
    icc = icc * (1 + 0.2 * np.sin(2 * np.pi * F0 * time))
    src = amp * np.sin(2 * np.pi * F0 * time)
    return {"time": time, "amp": amp, "icc": icc, "vcc": np.full_like(time, 2.0), "src": src,
            "rfin": src / 2, "rfout": 4 * src}


def test_envelope_settle_follows_the_time_constant_and_ignores_the_carrier():
    table = envelope_record([40e-9])
    (start, stop, _), = [step for step in transmit.plateaus(table["time"], table["amp"], 300e-9) if step[2] > 0]
    settled = transmit.envelope_settle(table, start, stop, 180e-9)
    # the jump is 4.5 of 10 mA; the envelope lags by up to one 10-period window
    expected = 40e-9 * math.log(4.5 / 10 / 5e-4)
    assert expected < settled < expected + 10 / F0


def test_envelope_ignores_a_step_bias_in_the_windows():
    table = envelope_record([40e-9])
    (start, stop, _), = [step for step in transmit.plateaus(table["time"], table["amp"], 300e-9) if step[2] > 0]
    plain = transmit.envelope_settle(table, start, stop, 180e-9)
    # the fine windows and their run-up read 0.5 % apart from the coarser step
    windows = table["time"] > stop - 180e-9 - 20 / F0
    table["icc"] = np.where(windows, 1.005 * table["icc"], table["icc"])
    assert transmit.envelope_settle(table, start, stop, 180e-9) == pytest.approx(plain, rel=1e-6)


def test_largest_envelope_settle_in_both_orders():
    for taus in ((20e-9, 50e-9), (50e-9, 20e-9)):
        table = envelope_record(list(taus))
        steps, _ = transmit.drive_steps(table, 60e-9)
        figures = {}
        transmit.add_envelope_settle(figures, steps)
        assert figures["envelope_settle_ns"] == pytest.approx(
            max(figures[name] for name in figures if name.startswith("envelope_settle_ns_")))
        # jumps of 4.5 of 10 mA, then 2 of 12 mA
        expected = max(taus[0] * math.log(0.45 / 5e-4), taus[1] * math.log(2 / 12 / 5e-4))
        assert 1e9 * expected < figures["envelope_settle_ns"] < 1e9 * (expected + 10 / F0)


def test_envelope_that_ends_moving_gives_no_largest():
    table = envelope_record([400e-9])
    steps, _ = transmit.drive_steps(table, 60e-9)
    figures = {}
    transmit.add_envelope_settle(figures, steps)
    assert "envelope_settle_ns" not in figures
