# ----------------------------------------------------------------------------
# test_smooth.py  Smooth-edged bench sources
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import smooth  # noqa: E402

EDGE = 12e-12


def crossing(t, v, level, rising=True):
    above = v >= level if rising else v <= level
    index = int(np.argmax(above))
    return float(np.interp(level, *(([v[index - 1], v[index]], [t[index - 1], t[index]])
                                    if rising else ([v[index], v[index - 1]],
                                                    [t[index], t[index - 1]]))))


def test_same_1090_keeps_midpoint_and_1090_time():
    changes = smooth.steps([0.7], [100e-12], 0.0, EDGE)
    t = np.linspace(50e-12, 150e-12, 20001)
    v = smooth.value(t, 0.0, changes, smooth.tau_same_1090(EDGE))
    assert crossing(t, v, 0.35) == pytest.approx(106e-12, abs=0.01e-12)
    assert crossing(t, v, 0.63) - crossing(t, v, 0.07) == pytest.approx(0.8 * EDGE, rel=1e-3)


def test_same_slope_keeps_peak_slope():
    changes = smooth.steps([0.7], [100e-12], 0.0, EDGE)
    t = np.linspace(50e-12, 150e-12, 20001)
    v = smooth.value(t, 0.0, changes, smooth.tau_same_slope(EDGE))
    assert np.max(np.gradient(v, t)) == pytest.approx(0.7 / EDGE, rel=1e-3)


def test_falling_step_and_repeated_levels():
    changes = smooth.steps([0.7, 0.7, 0.0], [10e-12, 20e-12, 200e-12], 0.0, EDGE)
    assert changes == [(pytest.approx(16e-12), 0.7), (pytest.approx(206e-12), -0.7)]
    v = smooth.value([-100e-12, 100e-12, 400e-12], 0.0, changes, smooth.tau_same_1090(EDGE))
    assert v == pytest.approx([0.0, 0.7, 0.0], abs=1e-6)


@pytest.mark.parametrize("levels, times", [([0.7], []), ([0.7, 0.0], [20e-12, 10e-12]),
                                           ([float("nan")], [1e-12])])
def test_garbled_levels_fail(levels, times):
    with pytest.raises(smooth.SourceError):
        smooth.steps(levels, times, 0.0, EDGE)


def test_bad_tau_fails():
    with pytest.raises(smooth.SourceError):
        smooth.source("x", "a", "0", 0.0, [(1e-12, 0.7)], 0.0)
    with pytest.raises(smooth.SourceError):
        smooth.tau_same_slope(0.0)


def test_ngspice_reads_the_source(tmp_path):
    changes = smooth.steps([0.7, 0.0, 0.7, 0.0, 0.7], [100e-12, 140e-12, 300e-12, 420e-12,
                                                         460e-12], 0.0, EDGE)
    tau = smooth.tau_same_1090(EDGE)
    deck = ["smooth source"] + smooth.source("x", "a", "0", 0.0, changes, tau)
    deck += ["R1 a 0 1k", ".tran 1p 600p 0 1p", ".control", "run", "wrdata out.dat v(a)",
             ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "out.dat")
    expected = smooth.value(data[:, 0], 0.0, changes, tau)
    assert np.max(np.abs(data[:, 1] - expected)) < 1e-6
    assert np.max(data[:, 1]) == pytest.approx(0.7, abs=1e-3)
