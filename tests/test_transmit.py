"""Transmit measurement tests."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import transmit  # noqa: E402

F0 = transmit.F0
PERIOD = 1 / F0


def drive_record(levels_dbm, step_s=200e-9, quiet_s=200e-9, points_per_period=64,
                 gain_db=8.0, h2_dbc=(-55.0,), h3_dbc=(-60.0,), drift=None):
    """Synthetic record: a quiet stretch, then drive plateaus with a known output."""
    edges = [quiet_s + index * step_s for index in range(len(levels_dbm) + 1)]
    stop = edges[-1]
    time = np.arange(0, stop, PERIOD / points_per_period)
    amp = np.zeros_like(time)
    rfout = np.zeros_like(time)
    icc = np.full_like(time, 5.5e-3)
    for index, level in enumerate(levels_dbm):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        amp[inside] = amplitude
        out_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain_db) / 10))
        second = h2_dbc[min(index, len(h2_dbc) - 1)]
        third = h3_dbc[min(index, len(h3_dbc) - 1)]
        phase = 2 * np.pi * F0 * time[inside]
        rfout[inside] = out_peak * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase + 0.3)
                                    + 10 ** (third / 20) * np.sin(3 * phase + 1.1))
        icc[inside] = 20e-3
    amp[-1] = amp[-2]
    src = amp * np.sin(2 * np.pi * F0 * time)
    rfin = src / 2
    bline = np.full_like(time, 0.85)
    if drift is not None:
        bline = bline + drift * time
    return {
        "time": time, "amp": amp, "src": src, "rfin": rfin, "rfout": rfout,
        "icc": icc, "vcc": np.full_like(time, 2.0), "bline": bline, "vb2": np.full_like(time, 1.25),
    }


def test_tone_recovers_known_amplitude_and_harmonic():
    time = np.arange(0, 20 * PERIOD, PERIOD / 100)
    values = 0.8 * np.sin(2 * np.pi * F0 * time) + 0.008 * np.cos(2 * np.pi * 2 * F0 * time)
    assert abs(transmit.tone(time, values, 5 * PERIOD, 15 * PERIOD, 1)) == pytest.approx(0.8, rel=1e-3)
    assert abs(transmit.tone(time, values, 5 * PERIOD, 15 * PERIOD, 2)) == pytest.approx(0.008, rel=1e-2)


def test_tx_figures_from_known_record():
    table = drive_record([-6.0, -3.0, 0.0, 2.0], h2_dbc=(-55.0,), h3_dbc=(-60.0,))
    figures = transmit.measure_tx(table, 50e-9)
    assert figures["pout_dbm"] == pytest.approx(8.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-55.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_steps_a_period_are_counted_for_each_plateau():
    table = drive_record([-5.0, 0.0, 2.0], points_per_period=64)
    figures = transmit.measure_tx(table, 50e-9)
    for name in ("steps_per_period_m5", "steps_per_period_p0", "steps_per_period_p2"):
        assert figures[name] == pytest.approx(64, rel=0.01)
        assert figures[name + "_window"] == pytest.approx(64, rel=0.02)


def test_window_steps_count_only_the_window():
    table = drive_record([0.0], points_per_period=32)
    steps, _ = transmit.drive_steps(table, 50e-9)
    stop = steps[0]["stop"]
    start = stop - transmit.WINDOW_PERIODS / transmit.F0
    # four times the samples inside the measurement window only
    time = table["time"]
    inside = (time > start) & (time < stop)
    extra = np.sort(np.concatenate([time[inside][:-1] + k * np.diff(time[inside]) / 4 for k in (1, 2, 3)]))
    merged = np.sort(np.concatenate([time, extra]))
    dense = {name: np.interp(merged, time, values) for name, values in table.items() if name != "time"}
    dense["time"] = merged
    steps, _ = transmit.drive_steps(dense, 50e-9)
    assert steps[0]["window_steps_per_period"] == pytest.approx(128, rel=0.05)
    assert steps[0]["steps_per_period"] < 40


def test_pout_catches_factor_of_two():
    table = drive_record([0.0])
    table["rfout"] = 2 * table["rfout"]
    steps, _ = transmit.drive_steps(table, 50e-9)
    assert steps[0]["pout_dbm"] == pytest.approx(8.0 + 20 * math.log10(2), abs=0.01)


def test_pae_uses_delivered_input_and_every_supply():
    table = drive_record([0.0], gain_db=8.0)
    steps, _ = transmit.drive_steps(table, 50e-9)
    pout = 10 ** 0.8 * 1e-3
    pin = 1e-3  # a matched input takes all of the 0 dBm available
    pdc = 20e-3 * 2.0
    assert steps[0]["pae_pct"] == pytest.approx(100 * (pout - pin) / pdc, rel=1e-3)


def test_swapped_supply_sign_gives_negative_pae():
    table = drive_record([0.0])
    table["icc"] = -table["icc"]
    steps, _ = transmit.drive_steps(table, 50e-9)
    assert steps[0]["pae_pct"] < 0


def test_worst_harmonic_is_taken_in_both_orders():
    rising = drive_record([-1.0, 0.0, 1.0], h2_dbc=(-60.0, -60.0, -50.0))
    falling = drive_record([-1.0, 0.0, 1.0], h2_dbc=(-60.0, -50.0, -60.0))
    assert transmit.measure_tx(rising, 50e-9)["h2_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert transmit.measure_tx(falling, 50e-9)["h2_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_no_step_at_eight_dbm_gives_no_figure():
    table = drive_record([-6.0, -3.0, 0.0], gain_db=4.0)
    with pytest.raises(transmit.MeasureError):
        transmit.measure_tx(table, 50e-9)


def test_drifting_bias_is_unsettled():
    table = drive_record([-3.0, 0.0, 2.0], drift=1e4)
    with pytest.raises(transmit.MeasureError, match="unsettled"):
        transmit.measure_tx(table, 50e-9)


def test_short_steps_cannot_be_judged():
    table = drive_record([-3.0, 0.0], step_s=100e-9)
    with pytest.raises(transmit.MeasureError):
        transmit.measure_tx(table, 50e-9)


def test_stress_peak_collector_base():
    table = drive_record([6.0])
    phase = 2 * np.pi * F0 * table["time"]
    table["col"] = 2.2 + 1.1 * np.sin(phase)
    figures = transmit.measure_stress(table, 50e-9)
    assert figures["vcb_q2_v"] == pytest.approx(2.2 + 1.1 - 1.25, abs=2e-3)


def write(tmp_path, text):
    path = tmp_path / "transmit.dat"
    path.write_text(text)
    return str(path)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(transmit.MeasureError):
        transmit.read_table(str(tmp_path / "absent.dat"))
    with pytest.raises(transmit.MeasureError):
        transmit.read_table(write(tmp_path, "v(a) v(b)\n1 2\n3 4\n"))
    with pytest.raises(transmit.MeasureError):
        transmit.read_table(write(tmp_path, " time rfout\n 0 1\n 1e-12 nonsense\n"))
    with pytest.raises(transmit.MeasureError):
        transmit.read_table(write(tmp_path, " time rfout\n 0 1\n 0 2\n"))
    table = transmit.read_table(write(tmp_path, " time rfout\n 0 1\n 1e-12 2\n"))
    with pytest.raises(transmit.MeasureError, match="missing"):
        transmit.measure_tx(table, 50e-9)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transmit.main(["tx"]) == 1
    assert "pout_dbm =" not in capsys.readouterr().out


def test_uneven_steps_make_no_false_harmonic():
    generator = np.random.default_rng(7)
    steps = PERIOD / 40 * generator.uniform(0.5, 1.0, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = np.sin(2 * np.pi * F0 * time)
    start = 5 * PERIOD
    fundamental = abs(transmit.tone(time, values, start, start + 10 * PERIOD, 1))
    third = abs(transmit.tone(time, values, start, start + 10 * PERIOD, 3))
    assert fundamental == pytest.approx(1.0, rel=1e-4)
    assert 20 * math.log10(third / fundamental) < -80


def powerup_record(iq_a=5.5e-3, done=True):
    table = drive_record([0.0], step_s=400e-9, quiet_s=400e-9)
    table["icc"][table["amp"] == 0] = iq_a
    table["vddl"] = np.full_like(table["time"], 1.2)
    table["cal_done"] = np.full_like(table["time"], 1.2 if done else 0.0)
    return table


def test_powerup_gives_pout_after_a_good_calibration():
    figures = transmit.measure_powerup(powerup_record(), 50e-9, 5.06, 5.94)
    assert figures["pout_dbm"] == pytest.approx(8.0, abs=0.01)


def test_powerup_refuses_a_stuck_search():
    # a comparator stuck high keeps every bit: code 63 and about 7.1 mA, with plenty of output power
    with pytest.raises(transmit.MeasureError, match="outside"):
        transmit.measure_powerup(powerup_record(iq_a=7.1e-3), 50e-9, 5.06, 5.94)
    with pytest.raises(transmit.MeasureError, match="outside"):
        transmit.measure_powerup(powerup_record(iq_a=5.0e-3), 50e-9, 5.06, 5.94)


def test_powerup_refuses_an_unfinished_calibration():
    with pytest.raises(transmit.MeasureError, match="CAL_DONE"):
        transmit.measure_powerup(powerup_record(done=False), 50e-9, 5.06, 5.94)


def test_tx_largest_forward_base_collector_voltage():
    table = drive_record([-6.0, -3.0, 0.0, 2.0])
    phase = 2 * np.pi * F0 * table["time"]
    swing = np.where(table["amp"] > 0.7, 1.6, 0.8)
    table["col"] = 2.0 + swing * np.sin(phase)
    figures = transmit.measure_tx(table, 50e-9)
    assert figures["vbc_q2_fwd_max_v"] == pytest.approx(1.25 - (2.0 - 1.6), abs=2e-3)
