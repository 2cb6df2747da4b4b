"""Datasheet data readers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def test_tx_steps_known_answer():
    steps = plots.tx_steps(CASES, "tt")
    assert steps == [(-5.0, 4.16, 9.3, -82.6, -80.5), (0.0, 11.46, 31.7, -82.4, -75.5), (2.0, 14.01, 45.1, -80.9, -87.6)]


def test_tx_steps_missing_log_fails():
    with pytest.raises(plots.PlotError):
        plots.tx_steps(CASES, "slow_cold")


def test_columns_and_garbled_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# generated\na b\n1 2\n3 4\n")
    assert plots.read_columns(str(good)) == {"a": [1.0, 3.0], "b": [2.0, 4.0]}
    bad = tmp_path / "bad.txt"
    bad.write_text("a b\n1 2\n3 x\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("a b\n1 2\n3\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(short))


def test_rows_table_known_answer(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "pout"\nfigure = "tx.pout_dbm"\nmin = 8\nabout = "Output power"\n'
                      '[[spec]]\nname = "model_agreement"\nfigure = "model.error_db"\nmax = 0.5\n'
                      'about = "Model against transistors"\n')
    out = tmp_path / "rows.rst"
    plots.rows_table(CASES, "a test run", (str(limits),), str(out))
    text = out.read_text()
    assert "   * - pout\n     - Output power\n     - at least 8 dBm\n     - 11.46\n     - 8.6453 dBm, fast_hot\n" \
           "     - transistors, extracted core\n     - met\n" in text
    assert "     - 0.2 dB, slow_cold\n     - model against transistors\n" in text


def test_rows_table_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "h9"\nfigure = "tx.h9_dbc"\nmax = 0\nabout = "Ninth harmonic"\n')
    with pytest.raises(plots.PlotError):
        plots.rows_table(CASES, "a test run", (str(limits),), str(tmp_path / "rows.rst"))
