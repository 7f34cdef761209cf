# ----------------------------------------------------------------------------
# test_marginplot.py  Margin scan table reading and worst pick
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import marginplot  # noqa: E402

HEADER = "aggressor_ui,offset,shift_a,shift_b,margin_ui,code_lane0,worst_lane"


def table(tmp_path, rows):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def rows(plus, minus):
    lines = []
    for k, (p, m) in enumerate(zip(plus, minus)):
        lines += [f"{k / 8:.4f},plus,1,2,{p},30,3", f"{k / 8:.4f},minus,3,4,{m},31,5"]
    return lines


PLUS = [0.44, 0.40, 0.44, 0.53, 0.56, 0.55, 0.51, 0.46]
MINUS = [0.39, 0.36, 0.42, 0.49, 0.49, 0.50, 0.44, 0.41]


def test_sweep_read_in_phase_order(tmp_path):
    shuffled = rows(PLUS, MINUS)[::-1]
    phases, margins = marginplot.read_sweep(table(tmp_path, shuffled))
    assert list(phases) == [k / 8 for k in range(8)]
    assert list(margins["plus"]) == PLUS
    assert list(margins["minus"]) == MINUS


@pytest.mark.parametrize("plus, minus, expected", [
    (PLUS, MINUS, (0.125, "minus", 0.36)),
    (MINUS, PLUS, (0.125, "plus", 0.36))])
def test_worst_in_either_sign(plus, minus, expected):
    phases = np.array([k / 8 for k in range(8)])
    assert marginplot.worst(phases, {"plus": np.array(plus), "minus": np.array(minus)}) == expected


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines[:2],
    lambda lines: [lines[0].replace("0.44", "x")] + lines[1:],
    lambda lines: [lines[0].replace("plus", "zero")] + lines[1:],
    lambda lines: [lines[0].replace("0.0000", "1.5000")] + lines[1:],
    lambda lines: lines + [lines[0]]])
def test_garbled_or_short_table_fails(tmp_path, change):
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(table(tmp_path, change(rows(PLUS, MINUS))))


def test_missing_table_or_header_fails(tmp_path):
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(tmp_path / "absent.csv")
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(rows(PLUS, MINUS)) + "\n")
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(path)
