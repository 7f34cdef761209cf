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
import model  # noqa: E402

HEADER = "aggressor_ui,offset,seed,shift_a,shift_b,margin_ui,margin_rj707_ui,code_lane0,worst_lane"
STEPS = 32


def table(tmp_path, rows):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def plus_margin(k):
    return round(0.45 + 0.1 * np.sin(2 * np.pi * k / STEPS), 4)


def minus_margin(k):
    return round(0.40 + 0.1 * np.cos(2 * np.pi * k / STEPS), 4)


PLUS = [plus_margin(k) for k in range(STEPS)]
MINUS = [minus_margin(k) for k in range(STEPS)]
# other skew draws at phase 16/32 (minus least there, 0.30) and 24/32
DRAWS = [(0.5, "minus", 2, 0.3200), (0.5, "minus", 3, 0.2900), (0.5, "plus", 2, 0.4400),
         (0.75, "plus", 4, 0.3400)]


def rows(plus=PLUS, minus=MINUS, draws=DRAWS):
    lines = []
    for k, (p, m) in enumerate(zip(plus, minus)):
        lines += [f"{k / STEPS:.5f},plus,1,1,2,{p},{p - 0.07:.4f},30,3",
                  f"{k / STEPS:.5f},minus,1,3,4,{m},{m - 0.07:.4f},31,5"]
    lines += [f"{phase:.5f},{sign},{seed},3,4,{margin},{margin - 0.07:.4f},29,6"
              for phase, sign, seed, margin in draws]
    return lines


def test_header_is_the_model_bench_table():
    assert marginplot.COLUMNS == model.SWEEP_COLUMNS


def test_sweep_read_in_phase_order(tmp_path):
    phases, margins, draws = marginplot.read_sweep(table(tmp_path, rows()[::-1]))
    assert list(phases) == [k / STEPS for k in range(STEPS)]
    assert list(margins["plus"]) == PLUS
    assert list(margins["minus"]) == MINUS
    assert draws == sorted(DRAWS)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_sign_and_draw(tmp_path, swap):
    # the draw at 0.5 UI, seed 3, lies below every point of the first draw
    plus, minus = (MINUS, PLUS) if swap else (PLUS, MINUS)
    draws = [(p, ("plus" if s == "minus" else "minus") if swap else s, seed, m)
             for p, s, seed, m in DRAWS]
    phases, margins, read = marginplot.read_sweep(table(tmp_path, rows(plus, minus, draws)))
    expected_sign = "plus" if swap else "minus"
    assert marginplot.worst(phases, margins, read) == (0.5, expected_sign, 3, 0.29)
    assert marginplot.worst(phases, margins) == (0.5, expected_sign, 1, 0.30)


def test_worst_draw_in_either_order():
    phases = np.array([0.0, 0.5])
    margins = {"plus": np.array([0.5, 0.5]), "minus": np.array([0.5, 0.5])}
    draws = [(0.0, "plus", 2, 0.33), (0.5, "minus", 5, 0.31)]
    assert marginplot.worst(phases, margins, draws) == (0.5, "minus", 5, 0.31)
    assert marginplot.worst(phases, margins, draws[::-1]) == (0.5, "minus", 5, 0.31)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-len(DRAWS) - 1],
    lambda lines: lines[:16],
    lambda lines: [lines[0].replace(f"{PLUS[0]}", "x")] + lines[1:],
    lambda lines: [lines[0].replace("plus", "zero")] + lines[1:],
    lambda lines: [lines[0].replace("0.00000", "1.50000")] + lines[1:],
    lambda lines: [lines[0].replace(",plus,1,", ",plus,one,")] + lines[1:],
    lambda lines: [lines[0].replace(",plus,1,", ",plus,0,")] + lines[1:],
    lambda lines: [lines[0].replace(f",{PLUS[0]},", ",nan,")] + lines[1:],
    lambda lines: lines + [lines[0]],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines + ["0.60000,plus,2,1,2,0.4,0.33,30,3"],
    lambda lines: [line for line in lines if not line.startswith("0.03125,minus,1,")]])
def test_garbled_or_short_table_fails(tmp_path, change):
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(table(tmp_path, change(rows())))


def test_eight_phases_are_too_few(tmp_path):
    lines = [line for line in rows(draws=[]) if float(line.split(",")[0]) * 8 % 1 == 0]
    assert len(lines) == 16
    with pytest.raises(marginplot.PlotError, match="32 or more"):
        marginplot.read_sweep(table(tmp_path, lines))


def test_missing_table_or_header_fails(tmp_path):
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(tmp_path / "absent.csv")
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(rows()) + "\n")
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(path)
    old = "aggressor_ui,offset,shift_a,shift_b,margin_ui,code_lane0,worst_lane"
    path.write_text("\n".join([old] + rows()) + "\n")
    with pytest.raises(marginplot.PlotError):
        marginplot.read_sweep(path)


def test_plot_written(tmp_path):
    out = tmp_path / "scan.png"
    marginplot.plot(table(tmp_path, rows()), "test scan", out)
    assert out.stat().st_size > 1000
