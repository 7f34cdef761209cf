# ----------------------------------------------------------------------------
# test_reference.py  Samplers' reference: level, share and kickback
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reference  # noqa: E402


# ---- level
def test_mid_swing_known_answer():
    assert reference.mid_swing(0.665, 0.3325) == pytest.approx(0.49875)


@pytest.mark.parametrize("high, low", [(0.33, 0.66), (0.5, 0.5), (float("nan"), 0.3),
                                       ("0.7", 0.35), (0.7, None)])
def test_mid_swing_rejects_bad_levels(high, low):
    with pytest.raises(reference.ReferenceError):
        reference.mid_swing(high, low)


# ---- share of the die's network
def test_share_of_one_lane_and_of_the_whole_die():
    resistance, capacitance = reference.share(2)
    assert resistance == pytest.approx(18 * reference.SHARED_OHM)
    assert capacitance == pytest.approx(reference.SHARED_F / 18)
    assert reference.share(36) == pytest.approx((reference.SHARED_OHM, reference.SHARED_F))


def test_share_keeps_the_time_constant():
    for samplers in (1, 2, 16, 36):
        resistance, capacitance = reference.share(samplers)
        assert resistance * capacitance == pytest.approx(
            reference.SHARED_OHM * reference.SHARED_F)


@pytest.mark.parametrize("samplers", [0, 37, 2.0, True, "2"])
def test_share_rejects_bad_counts(samplers):
    with pytest.raises(reference.ReferenceError):
        reference.share(samplers)


def test_lines_name_source_resistor_and_capacitor():
    text = reference.lines(0.5412, 16)
    assert text[0].split()[:3] == ["Vref", "vref_src", "0"]
    assert float(text[0].split()[3]) == pytest.approx(0.5412)
    assert float(text[1].split()[3]) == pytest.approx(20.0 * 36 / 16)
    assert float(text[2].split()[3]) == pytest.approx(90e-12 * 16 / 36)


@pytest.mark.parametrize("value", [0.0, -0.5, 2.0, "0.5"])
def test_lines_reject_bad_levels(value):
    with pytest.raises(reference.ReferenceError):
        reference.lines(value, 2)


# ---- kickback
def test_kickback_known_answer_either_sign():
    t = np.linspace(0, 1e-9, 1001)
    up = 0.5 + 0.002 * np.exp(-((t - 0.3e-9) / 5e-12) ** 2)
    down = 0.5 - 0.004 * np.exp(-((t - 0.7e-9) / 5e-12) ** 2)
    wave = up + down - 0.5
    assert reference.kickback(t, wave, 0.5, 0, 1e-9) == pytest.approx(0.004, rel=1e-3)
    assert reference.kickback(t, wave, 0.5, 0, 0.5e-9) == pytest.approx(0.002, rel=1e-3)
    assert reference.kickback(t, 1.0 - wave, 0.5, 0, 1e-9) == pytest.approx(0.004, rel=1e-3)


def test_kickback_counts_a_level_error():
    t = np.linspace(0, 1e-9, 101)
    assert reference.kickback(t, np.full_like(t, 0.503), 0.5, 0, 1e-9) == pytest.approx(0.003)


@pytest.mark.parametrize("case", ["empty window", "length", "nan"])
def test_kickback_rejects_bad_waveforms(case):
    t = np.linspace(0, 1e-9, 101)
    v = np.full_like(t, 0.5)
    if case == "empty window":
        args = (t, v, 0.5, 2e-9, 3e-9)
    elif case == "length":
        args = (t, v[:-1], 0.5, 0, 1e-9)
    else:
        v[50] = np.nan
        args = (t, v, 0.5, 0, 1e-9)
    with pytest.raises(reference.ReferenceError):
        reference.kickback(*args)
