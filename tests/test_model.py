"""Tests of the real-number PA model and its drive sweep in Icarus."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import sweep  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


def mw(dbm):
    return 10 ** (dbm / 10)


def pae(pout_dbm, pin_dbm, pdc_mw):
    return 100 * (mw(pout_dbm) - mw(pin_dbm)) / pdc_mw


def read_rows(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if not line.startswith("#")]
    return [dict(zip(lines[0], map(float, row))) for row in lines[1:]]


@pytest.fixture
def run(tmp_path):
    """Sweep one case table into tmp_path and return the summary and the sweep rows."""
    def sweep_case(name, points=sweep.DEFAULT_POINTS):
        output = str(tmp_path / (name + ".sweep"))
        summary = sweep.run_sweep(case(name), output, points, str(tmp_path / "build"))
        return summary, read_rows(output)
    return sweep_case


# known answers

def test_interpolation_between_rows(run):
    summary, rows = run("known.table")
    assert len(rows) == 281
    quarter = rows[25]
    assert quarter["pavs_dbm"] == pytest.approx(-17.5, abs=1e-6)
    assert quarter["pout_dbm"] == pytest.approx(-7.5, abs=1e-5)
    assert quarter["phase_deg"] == pytest.approx(-102.5, abs=1e-5)
    assert quarter["h2_dbc"] == pytest.approx(-40.5, abs=1e-5)
    assert quarter["h3_dbc"] == pytest.approx(-50.5, abs=1e-5)
    assert quarter["pin_dbm"] == pytest.approx(-17.5, abs=1e-5)
    assert quarter["pdc_mw"] == pytest.approx(12.5, abs=1e-5)
    assert quarter["pae_pct"] == pytest.approx(pae(-7.5, -17.5, 12.5), abs=1e-5)
    assert quarter["pae_pct"] == pytest.approx(1.280361, abs=1e-5)


def test_row_values_and_summary(run):
    summary, rows = run("known.table")
    at_zero = rows[200]
    assert at_zero["pavs_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert at_zero["pae_pct"] == pytest.approx(22.5, abs=1e-5)
    assert summary == {
        "points": 281,
        "pae_peak_pct": pytest.approx(pae(14, 8, 50), abs=1e-5),
        "pae_peak_drive_dbm": pytest.approx(8.0, abs=1e-6),
        "pout_at_peak_dbm": pytest.approx(14.0, abs=1e-5),
        "am_pm_deg": pytest.approx(50.0, abs=1e-5),
    }


def test_point_count_sets_the_step(run):
    summary, rows = run("known.table", points=200)
    assert summary["points"] == 200
    assert len(rows) == 200
    assert rows[0]["pavs_dbm"] == pytest.approx(-20.0, abs=1e-6)
    assert rows[1]["pavs_dbm"] == pytest.approx(-20.0 + 28 / 199, abs=1e-6)
    assert rows[-1]["pavs_dbm"] == pytest.approx(8.0, abs=1e-6)


# peak PAE pick

def test_peak_near_the_low_end(run):
    summary, _ = run("peak_low.table")
    assert summary["pae_peak_drive_dbm"] == pytest.approx(-18.0, abs=1e-6)
    assert summary["pae_peak_pct"] == pytest.approx(pae(-8, -18, 0.5), abs=1e-5)
    assert summary["pout_at_peak_dbm"] == pytest.approx(-8.0, abs=1e-5)


def test_peak_near_the_high_end(run):
    summary, _ = run("peak_high.table")
    assert summary["pae_peak_drive_dbm"] == pytest.approx(6.0, abs=1e-6)
    assert summary["pae_peak_pct"] == pytest.approx(pae(16, 6, 60), abs=1e-5)
    assert summary["pout_at_peak_dbm"] == pytest.approx(16.0, abs=1e-5)


def test_peak_tie_goes_to_the_lower_drive(run):
    summary, rows = run("peak_flat.table")
    assert rows[200]["pae_pct"] == rows[-1]["pae_pct"]
    assert summary["pae_peak_drive_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert summary["pae_peak_pct"] == pytest.approx(30.0, abs=1e-5)


# AM-PM swing

@pytest.mark.parametrize("name, swing", [
    ("phase_rising.table", 30.0),
    ("phase_falling.table", 35.0),
    ("phase_hump.table", 15.0),
    ("phase_dip.table", 12.0),
])
def test_am_pm_swing(run, name, swing):
    summary, _ = run(name)
    assert summary["am_pm_deg"] == pytest.approx(swing, abs=1e-5)


# bad tables

@pytest.mark.parametrize("name, message", [
    ("garbled.table", "garbled.table:4: '-12.5x' is not a number"),
    ("short_row.table", "short_row.table:4: 6 values"),
    ("wrong_header.table", "wrong_header.table:2: header is"),
    ("repeated_drive.table", "repeated_drive.table:4: pavs_dbm"),
    ("one_row.table", "one_row.table:3: 1 data rows"),
    ("overflow.table", "overflow.table:3: '1e999' is not finite"),
    ("zero_pdc.table", "zero_pdc.table:4: pdc_mw"),
    ("blank_line.table", "blank_line.table:4: blank line"),
    ("empty.table", "empty.table:1: table is empty"),
    ("comments_only.table", "comments_only.table:2: table ends before its header"),
    ("narrow.table", "drive -20.000000 dBm lies outside the table"),
    ("missing.table", "missing.table: cannot open the table"),
])
def test_bad_table_fails(run, name, message):
    with pytest.raises(sweep.SweepError, match="vvp exited with 1") as error:
        run(name)
    assert message in str(error.value)


def test_too_few_points_fail(run):
    with pytest.raises(sweep.SweepError, match="at least 200 needed"):
        run("known.table", points=199)


# runner checks

SUMMARY = """points = 281
pae_peak_pct = 37.618582
pae_peak_drive_dbm = 8.000000
pout_at_peak_dbm = 14.000000
am_pm_deg = 50.000000
"""


def test_summary_parses():
    assert sweep.parse_summary("progress line\n" + SUMMARY) == {
        "points": 281, "pae_peak_pct": 37.618582, "pae_peak_drive_dbm": 8.0,
        "pout_at_peak_dbm": 14.0, "am_pm_deg": 50.0,
    }


@pytest.mark.parametrize("output", [
    SUMMARY.replace("am_pm_deg = 50.000000\n", ""),
    SUMMARY.replace("= 37.618582", "= 37.6x"),
    SUMMARY.replace("= 8.000000", "= nan"),
    SUMMARY.replace("points = 281", "points = 281.5"),
    SUMMARY + "pout_at_peak_dbm = 14.000000\n",
    "",
])
def test_garbled_summary_fails(output):
    with pytest.raises(sweep.SweepError):
        sweep.parse_summary(output)


def test_sweep_row_count():
    sweep.check_sweep(case("short.sweep"), 3)
    with pytest.raises(sweep.SweepError, match="3 rows, expected 281"):
        sweep.check_sweep(case("short.sweep"), 281)
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.check_sweep(case("missing.sweep"), 3)
