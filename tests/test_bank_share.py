"""Bank share of the sparam bench on a network with a known answer"""

import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "bank_share.sp")
F0 = 2.44e9


def run_case(tmp_path, bank_ohm, drop=None):
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit")
    if shutil.which("ngspice") is None or not os.path.exists(spiceinit):
        pytest.fail("ngspice or the kit's .spiceinit is missing")
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    text = open(CASE).read().replace("ROOT", ROOT).replace("BANK_OHM", str(bank_ohm))
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    (tmp_path / "case.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, env=env, capture_output=True,
                            text=True, timeout=120)
    figures = {"returncode": result.returncode}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


def expected_share(bank_ohm, block_farad):
    block = 0.055 + 1 / (1j * 2 * math.pi * F0 * block_farad)
    branch = block + bank_ohm
    load = 55 * branch / (55 + branch)
    v_rfin = load / (50 + load)
    bank_current = v_rfin / branch
    return 0.5 * abs(bank_current) ** 2 * bank_ohm / 2.5e-3


@pytest.mark.parametrize("bank_ohm", [17, 80])
def test_share_matches_the_hand_answer(tmp_path, bank_ohm):
    print(f"running the known network with a {bank_ohm} ohm bank")
    figures = run_case(tmp_path, bank_ohm)
    assert figures["returncode"] == 0
    assert "bank_share" in figures and "block_farad" in figures
    expected = expected_share(bank_ohm, figures["block_farad"])
    assert 0.5e-12 < figures["block_farad"] < 0.7e-12
    assert figures["bank_share"] == pytest.approx(expected, rel=0.01)


def test_share_grows_with_the_bank(tmp_path):
    print("comparing two banks")
    small = run_case(tmp_path, 17)["bank_share"]
    large = run_case(tmp_path, 80)["bank_share"]
    assert large > 2 * small


def test_missing_block_gives_no_share(tmp_path):
    print("running the network without its DC block")
    figures = run_case(tmp_path, 17, drop="xcblock")
    assert "bank_share" not in figures
    assert figures["returncode"] != 0
