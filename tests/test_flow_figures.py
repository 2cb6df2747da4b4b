"""The flow bench's figures, read from report excerpts in tests/cases/flow."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402
from figures import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, **files):
    names = {"drc": "drc_clean.rpt", "route_log": "route_clean.log", "antenna": "antenna_clean.log",
             "slow": "sta_setup_worse.rpt", "fast": "sta_hold_worse.rpt"}
    names.update(files)
    argv = []
    for key, name in names.items():
        argv += ["--" + key.replace("_", "-"), case(name)]
    code = figures.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_known_answer(capsys):
    code, out, err = run(capsys)
    assert code == 0, err
    assert out.splitlines() == ["violations = 0", "slack_slow_ns = 0.1500", "slack_fast_ns = 0.0702"]


def test_worse_of_setup_and_hold_either_way():
    assert figures.worst_slacks(case("sta_setup_worse.rpt")) == (0.15, 0.3)
    assert figures.worst_slacks(case("sta_hold_worse.rpt")) == (498.739, 0.0702)
    assert min(figures.worst_slacks(case("sta_setup_worse.rpt"))) == 0.15
    assert min(figures.worst_slacks(case("sta_hold_worse.rpt"))) == 0.0702


@pytest.mark.parametrize("name", ["sta_worse_first.rpt", "sta_worse_second.rpt"])
def test_worse_of_two_paths_either_order(name):
    assert figures.worst_slacks(case(name)) == (0.4, 1.2)


def test_violated_path_gives_negative_slack(capsys):
    code, out, _ = run(capsys, fast="sta_violated.rpt")
    assert code == 0
    assert "slack_fast_ns = -0.0310" in out.splitlines()


def test_router_and_antenna_violations_add_up(capsys):
    assert figures.router_violations(case("drc_dirty.rpt"), case("route_dirty.log")) == 2
    assert figures.antenna_violations(case("route_dirty.log"), case("antenna_dirty.log")) == 1
    code, out, _ = run(capsys, drc="drc_dirty.rpt", route_log="route_dirty.log", antenna="antenna_dirty.log")
    assert code == 0
    assert out.splitlines()[0] == "violations = 3"


def test_clean_route_counts_the_last_iteration():
    assert figures.router_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert figures.antenna_violations(case("route_clean.log"), case("antenna_clean.log")) == 0


@pytest.mark.parametrize("files", [
    {"slow": "no_such_report.rpt"},
    {"fast": "no_such_report.rpt"},
    {"drc": "no_such_report.rpt"},
    {"route_log": "no_such_report.log"},
    {"antenna": "no_such_report.log"},
])
def test_missing_report_fails(capsys, files):
    code, out, err = run(capsys, **files)
    assert code == 1
    assert out == ""
    assert "missing report" in err


@pytest.mark.parametrize("name, says", [
    ("sta_garbled.rpt", "can't read"),
    ("sta_cut.rpt", "cut or garbled"),
    ("sta_no_paths.rpt", "no path was timed"),
    ("sta_no_hold.rpt", "no hold section"),
    ("sta_ps.rpt", "time unit"),
    ("sta_contradiction.rpt", "contradicts"),
])
def test_broken_timing_report_fails(name, says):
    with pytest.raises(ReportError, match=says):
        figures.worst_slacks(case(name))


@pytest.mark.parametrize("drc, log, says", [
    ("drc_dirty.rpt", "route_garbled.log", "not a count"),
    ("drc_dirty.rpt", "route_cut.log", "logged no count"),
    ("drc_dirty.rpt", "route_disagrees.log", "lists 2 violations"),
    ("drc_clean.rpt", "route_dirty.log", "lists 0 violations"),
])
def test_broken_route_report_fails(drc, log, says):
    with pytest.raises(ReportError, match=says):
        figures.router_violations(case(drc), case(log))


def test_antenna_report_must_agree_with_the_log():
    with pytest.raises(ReportError, match="marks 0 nets"):
        figures.antenna_violations(case("route_dirty.log"), case("antenna_clean.log"))
    with pytest.raises(ReportError, match="no antenna check"):
        figures.antenna_violations(case("route_cut.log"), case("antenna_clean.log"))


def test_garbled_report_fails_the_command(capsys):
    code, out, err = run(capsys, slow="sta_garbled.rpt")
    assert code == 1
    assert out == ""
    assert "can't read" in err
