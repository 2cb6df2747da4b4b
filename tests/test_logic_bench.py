"""Calibration logic bench tests."""

import os
import re
import shutil
import stat
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "logic_bench")
FAULT = os.path.join(ROOT, "tests", "faults", "sar_first_hold_short.patch")


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)}


def run_bench(root, out, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(out))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    print(f"running benches/logic.sh in {root}", flush=True)
    return subprocess.run(["bash", "benches/logic.sh"], cwd=root, env=environment, capture_output=True, text=True,
                          check=False)


def fake_tools(folder, log, status=0):
    """Stand-ins for iverilog and vvp, the latter printing a prepared log."""
    folder.mkdir()
    for name, body in (("iverilog", "exit 0"), ("vvp", f"cat '{log}'\nexit {status}")):
        tool = folder / name
        tool.write_text(f"#!/usr/bin/env bash\n{body}\n")
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return folder


def test_design_passes(tmp_path):
    done = run_bench(ROOT, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0, "cycles_max": 10}


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("logic", "model", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, check=True, capture_output=True)
    done = run_bench(copy, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0


def test_counted_figures_pass_through(tmp_path):
    tools = fake_tools(tmp_path / "bin", os.path.join(CASES, "counted.log"))
    done = run_bench(ROOT, tmp_path / "out", tools)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 2, "unknown_outputs": 0, "cycles_max": 11}


@pytest.mark.parametrize("case", ["no_cycles.log", "garbled.log", "repeated.log"])
def test_bad_log_fails(tmp_path, case):
    tools = fake_tools(tmp_path / "bin", os.path.join(CASES, case))
    assert run_bench(ROOT, tmp_path / "out", tools).returncode != 0


def test_crash_fails(tmp_path):
    tools = fake_tools(tmp_path / "bin", os.path.join(CASES, "counted.log"), status=3)
    assert run_bench(ROOT, tmp_path / "out", tools).returncode != 0
