"""Model bench measurement tests."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from transmit import F0, MeasureError  # noqa: E402


def plateau_record(gains, phases_deg, drives_dbm, plateau=400e-9, lead=100e-9, cal_done=1.2):
    """Drive plateaus from no drive, each with its own voltage gain and phase to RFOUT, with 1 ns steps
    between them as in the decks."""
    step = 1 / (F0 * 32)
    time = np.arange(0, lead + plateau * len(gains), step)
    corners = [0.0, lead]
    amp_points, gain_points, phase_points = [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]
    for index, (g, p, d) in enumerate(zip(gains, phases_deg, drives_dbm)):
        start = lead + index * plateau
        corners += [start + 1e-9, start + plateau]
        amp_points += [model.amplitude(d)] * 2
        gain_points += [g] * 2
        phase_points += [math.radians(p)] * 2
    amp = np.interp(time, corners, amp_points)
    gain = np.interp(time, corners, gain_points)
    phase = np.interp(time, corners, phase_points)
    carrier = 2 * np.pi * F0 * time
    src = amp * np.sin(carrier)
    ones = np.ones_like(time)
    return {
        "time": time, "amp": amp, "src": src, "rfin": src / 2,
        "rfout": gain * amp * np.sin(carrier + phase),
        "icc": 10e-3 * ones, "vcc": 2.0 * ones, "vddl": 1.2 * ones, "cal_done": cal_done * ones,
    }


def test_amplitude_of_zero_dbm():
    # 1 mW available from 50 ohm needs 0.632 V of peak EMF
    assert model.amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)


def test_staircase_levels_and_windows():
    text = model.staircase((-20.0, 4.0), 1e-6, (200e-9, 300e-9))
    assert "pwl(0 0 1e-06 0 1.001e-06 0.0632455532034 1.2e-06 0.0632455532034" in text
    assert "1.201e-06 1.00237446725 1.5e-06 1.00237446725)" in text
    assert ".param run_time = 1.5e-06" in text
    assert "fwbox(1.2e-06 - settle_gap - fw_span, 1.2e-06 - settle_gap)" in text
    assert "fwbox(1.5e-06 - fw_span, 1.5e-06)" in text
    # a run that reaches +4 dBm runs at trtol=1 between its windows, with the pilot that it resolves finely
    assert "fwbox(1.199e-06, 1.5e-06)" not in text
    assert ".options trtol=1" in text and ".param pilot_k = 5.5" in text
    # for the comparison, the +4 dBm plateau alone runs at the fine step throughout
    fine = model.staircase((-20.0, 4.0), 1e-6, (200e-9, 300e-9), fine_throughout=True)
    assert "fwbox(1.199e-06, 1.5e-06)" in fine
    assert "fwbox(0.999e-06" not in fine and "fwbox(9.99e-07" not in fine
    assert "trtol" not in fine and ".param pilot_k = 13" in fine
    # a weak staircase keeps the default tolerance
    weak = model.staircase((-20.0, -6.0), 1e-6, (200e-9, 300e-9))
    assert "trtol" not in weak and ".param pilot_k = 13" in weak


def test_staircase_at_eight_dbm_runs_fine_throughout():
    # the +8 dBm plateau from no drive stopped at trtol=1 at fast_hot, so it keeps the fine step throughout
    text = model.staircase((8.0,), 9e-6, (600e-9,))
    assert "fwbox(8.999e-06, 9.6e-06)" in text
    assert "trtol" not in text and ".param pilot_k = 13" in text
    # a plateau just under the bound keeps trtol=1 between its windows
    below = model.staircase((5.9,), 9e-6, (600e-9,))
    assert "fwbox(8.999e-06" not in below and ".options trtol=1" in below


def test_staircase_without_drive_is_quiescent():
    text = model.staircase((), 10e-6, ())
    assert "pwl(0 0 1e-05 0)" in text
    assert "bfwgate fwgate 0 v = 0\n" in text
    assert ".param run_time = 1e-05" in text


def test_quiescent_agreement():
    blocks = {"icc": 5.5e-3, "vb2": 1.30, "bline": 0.90}
    assert model.quiet_disagreement(dict(blocks, icc=5.55e-3), blocks) == []
    for macro in (dict(blocks, icc=5.8e-3), dict(blocks, icc=5.2e-3)):
        assert len(model.quiet_disagreement(macro, blocks)) == 1
    for shift in (0.02, -0.02):
        assert len(model.quiet_disagreement(dict(blocks, vb2=1.30 + shift), blocks)) == 1
        assert len(model.quiet_disagreement(blocks, dict(blocks, bline=0.90 + shift))) == 1
    assert model.quiet_disagreement(dict(blocks, vb2=1.305), blocks) == []


def test_quiescent_errors_known_answer():
    blocks = {"icc": 5.5e-3, "vb2": 1.30, "bline": 0.90}
    # the larger of the two bias differences, whichever of them it is and in either direction
    assert model.quiet_errors(dict(blocks, vb2=1.25, bline=0.902), blocks) == pytest.approx((50.0, 0.0))
    assert model.quiet_errors(dict(blocks, vb2=1.301, bline=0.87), blocks) == pytest.approx((30.0, 0.0))
    assert model.quiet_errors(blocks, dict(blocks, bline=0.87)) == pytest.approx((30.0, 0.0))
    # Iq in % of the blocks' own
    assert model.quiet_errors(dict(blocks, icc=5.0e-3), blocks)[1] == pytest.approx(100 / 11)
    assert model.quiet_errors(dict(blocks, icc=6.0e-3), blocks)[1] == pytest.approx(100 / 11)


def test_quiescent_errors_need_every_figure():
    blocks = {"icc": 5.5e-3, "vb2": 1.30, "bline": 0.90}
    with pytest.raises(KeyError):
        model.quiet_errors({"icc": 5.5e-3, "vb2": 1.30}, blocks)


def test_table_runs_cover_the_drives_in_order():
    drives = model.TABLE_DRIVES_DBM
    assert list(drives) == sorted(drives)
    assert drives[0] <= model.SWEEP_FROM_DBM and drives[-1] >= model.SWEEP_TO_DBM
    for name, run_drives, plateaus in model.TABLE_RUNS:
        assert len(run_drives) == len(plateaus)
        # a plateau read at the fine step holds the settling and both windows
        for drive, plateau in zip(run_drives, plateaus):
            assert plateau >= 250e-9 + 180e-9 + 20 / F0 or drive < model.FINE_FROM_DBM


def test_check_plateau_follows_the_table_run_from_no_drive():
    # the table's runs from no drive are +4 dBm over 500 ns and +8 dBm over 600 ns
    assert model.check_plateau(4.0) == pytest.approx(500e-9)
    assert model.check_plateau(-3.0) == pytest.approx(500e-9)
    assert model.check_plateau(4.1) == pytest.approx(600e-9)
    assert model.check_plateau(8.0) == pytest.approx(600e-9)
    assert model.check_plateau(9.0) == pytest.approx(600e-9)


def test_quiescent_means_the_last_window():
    time = np.linspace(0, 1e-6, 1001)
    ramp = np.where(time < 0.8e-6, 0.0, 1.0)
    record = {"time": time, "icc": 5e-3 * ramp, "vb2": 1.3 * ramp, "bline": 0.9 * ramp}
    values = model.quiescent(record)
    assert values["icc"] == pytest.approx(5e-3)
    assert values["vb2"] == pytest.approx(1.3)
    del record["vb2"]
    with pytest.raises(MeasureError):
        model.quiescent(record)


def test_table_rows_known_answer():
    print("two plateaus with a gain of 2 and 4 and phases of -30 and -50 degrees")
    rows, _ = model.table_rows(plateau_record((2.0, 4.0), (-30.0, -50.0), (-10.0, 0.0)))
    assert [row[0] for row in rows] == pytest.approx([-10.0, 0.0], abs=1e-9)
    for row, gain, phase, drive in zip(rows, (2.0, 4.0), (-30.0, -50.0), (-10.0, 0.0)):
        pout = 10 * math.log10((gain * model.amplitude(drive)) ** 2 / 100 / 1e-3)
        assert row[1] == pytest.approx(pout, abs=1e-3)
        assert row[2] == pytest.approx(phase, abs=0.05)
        assert row[6] == pytest.approx(20.0, rel=1e-6)


def test_table_rows_sorted_by_drive():
    rows, _ = model.table_rows(plateau_record((4.0, 2.0), (-50.0, -30.0), (0.0, -10.0)))
    assert [row[0] for row in rows] == pytest.approx([-10.0, 0.0], abs=1e-9)
    assert rows[0][2] == pytest.approx(-30.0, abs=0.05)


def test_phase_unwrapped_across_180():
    rows, _ = model.table_rows(plateau_record((2.0, 2.0, 2.0), (170.0, -175.0, -160.0), (-10.0, -5.0, 0.0)))
    assert [row[2] for row in rows] == pytest.approx([170.0, 185.0, 200.0], abs=0.05)


def test_unsettled_plateau_fails():
    record = plateau_record((2.0,), (0.0,), (0.0,))
    record["rfout"] = record["rfout"] * (1 + record["time"] / 1e-6)
    with pytest.raises(MeasureError):
        model.table_rows(record)


def test_write_table(tmp_path):
    path = tmp_path / "table.txt"
    model.write_table(path, [(-20.0, -8.0, -10.0, -70.0, -80.0, -20.5, 20.0), (8.0, 17.0, -40.0, -50.0, -55.0, 7.0, 60.0)],
                      "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/model.py")
    assert lines[1].split() == list(model.TABLE_COLUMNS)
    assert lines[2].split()[0] == "-20.0000"


def test_write_table_refuses_unordered(tmp_path):
    with pytest.raises(MeasureError):
        model.write_table(tmp_path / "t.txt", [(8.0,) * 7, (-20.0,) * 7], "tt")
    with pytest.raises(MeasureError):
        model.write_table(tmp_path / "t.txt", [(8.0,) * 7], "tt")


def test_check_known_answer():
    step = model.check_figures(plateau_record((3.0,), (0.0,), (5.0,), plateau=600e-9))
    assert step["pout_dbm"] == pytest.approx(10 * math.log10((3 * model.amplitude(5.0)) ** 2 / 100 / 1e-3), abs=1e-3)


def test_check_refuses_two_plateaus():
    with pytest.raises(MeasureError):
        model.check_figures(plateau_record((3.0, 3.0), (0.0, 0.0), (4.0, 5.0)))


def test_main_fails_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main([]) == 1
    assert "error_db =" not in capsys.readouterr().out
