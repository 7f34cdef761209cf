# ----------------------------------------------------------------------------
# test_spicerun.py  ngspice batch runs and log checks
# ----------------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402

MARKER = "bench transient done"


class DeckError(Exception):
    pass


def fake_ngspice(folder, output, code):
    folder.mkdir(exist_ok=True)
    (folder / "output").write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output'}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("text", [
    "Error: could not find include file\n" + MARKER + "\n",
    "doAnalyses: TRAN:  Timestep too small\n" + MARKER + "\n",
    "tran simulation(s) aborted\n" + MARKER + "\n",
    "no marker here\n",
    "",
    MARKER + " late\n",
])
def test_check_log_fails(text):
    with pytest.raises(DeckError):
        spicerun.check_log(text, MARKER, "log", DeckError)


def test_check_log_passes():
    spicerun.check_log("Warning: no DC path\n  " + MARKER + "\n", MARKER, "log", DeckError)


@pytest.mark.parametrize("output, code", [
    (MARKER + "\n", 1),
    ("simulation aborted\n" + MARKER + "\n", 0),
    ("figure = 1\n", 0),
])
def test_run_fails_on_exit_abort_or_no_marker(tmp_path, monkeypatch, output, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", output, code)
                       + os.pathsep + os.environ["PATH"])
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(DeckError):
        spicerun.run(tmp_path, deck, MARKER, DeckError)


def test_run_returns_log_and_cpu(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "figure = 1\n" + MARKER + "\n", 0)
                       + os.pathsep + os.environ["PATH"])
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    text, cpu = spicerun.run(tmp_path, deck, MARKER, DeckError)
    assert "figure = 1" in text
    assert (tmp_path / "bench.log").read_text() == text
    assert cpu >= 0


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(DeckError):
        spicerun.run(tmp_path, deck, MARKER, DeckError)


def test_run_text_without_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeckError):
        spicerun.run_text(tmp_path / "run", "bench", "title\n.end\n", MARKER, DeckError)


def test_check_log_caller_aborts():
    text = "singular matrix: check node x\n" + MARKER + "\n"
    spicerun.check_log(text, MARKER, "log", DeckError)
    with pytest.raises(DeckError):
        spicerun.check_log(text, MARKER, "log", DeckError, (r"singular matrix",))
