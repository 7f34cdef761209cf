# ----------------------------------------------------------------------------
# test_decoder.py  Deskew decoder bench: deck and level reading
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import clockbench  # noqa: E402
import decoder     # noqa: E402


def thermometer():
    return np.array([[1.0 if code >= line else 0.0 for line in range(1, 64)]
                     for code in range(64)])


def test_a_clean_thermometer_has_no_errors():
    result = decoder.figures(thermometer())
    assert result == {"decoder_errors": 0, "high_min_frac": 1.0, "low_max_frac": 0.0}


def test_crossed_code_bits_are_counted():
    levels = thermometer()
    # bits 0 and 1 crossed: code 1 reads as 2 and code 2 as 1
    levels[1], levels[2] = thermometer()[2].copy(), thermometer()[1].copy()
    assert decoder.figures(levels)["decoder_errors"] == 2


def test_weak_levels_count_and_set_the_worst():
    levels = thermometer()
    levels[40, 10] = 0.85     # a high line 15 % below its rail
    levels[3, 50] = 0.05      # a low line inside its band
    result = decoder.figures(levels)
    assert result["decoder_errors"] == 1
    assert result["high_min_frac"] == pytest.approx(0.85)
    assert result["low_max_frac"] == pytest.approx(0.05)


def test_levels_are_read_at_the_end_of_each_code():
    t = np.arange(0.0, 64 * 400.0 + 1.0, 1.0) * 1e-12
    data = {"time": t}
    for line in range(1, 64):
        # each line rises 350 ps into code `line`, so the read at 380 ps sees it high
        data[f"v(therm{line})"] = np.where(t >= (line * 400.0 + 350.0) * 1e-12, 0.7, 0.0)
    levels = decoder.levels_from(data, 0.7)
    assert decoder.figures(levels)["decoder_errors"] == 0
    late = dict(data)
    late["v(therm5)"] = np.where(t >= (5 * 400.0 + 390.0) * 1e-12, 0.7, 0.0)
    assert decoder.figures(decoder.levels_from(late, 0.7))["decoder_errors"] == 1


def test_garbled_levels_fail():
    with pytest.raises(clockbench.ClockError):
        decoder.figures(thermometer()[:63])
    levels = thermometer()
    levels[7, 7] = np.nan
    with pytest.raises(clockbench.ClockError):
        decoder.figures(levels)


def test_a_short_run_fails():
    t = np.arange(0.0, 2000.0, 1.0) * 1e-12
    data = {"time": t, **{f"v(therm{line})": np.zeros_like(t) for line in range(1, 64)}}
    with pytest.raises(clockbench.ClockError):
        decoder.levels_from(data, 0.7)


def test_deck_drives_every_bit_and_loads_every_line():
    env = {"vdd": 0.7, "corner": "tt", "header": "h.spice", "netlist": "n.spice"}
    text, vectors, stop = decoder.deck(env, "d.dat")
    assert stop == pytest.approx(64 * 400.0)
    assert len(vectors) == 63
    dec = [line for line in text.splitlines() if line.startswith("Xdec ")][0].split()
    assert dec[1:9] == ["vdd", "0", "dsk0", "dsk1", "dsk2", "dsk3", "dsk4", "dsk5"]
    assert dec[9:-1] == [f"therm{line}" for line in range(1, 64)]
    assert sum(1 for line in text.splitlines() if line.startswith("Cgate")) == 63
    # bit 5 is first high at code 32, at 12800 ps
    pwl = [line for line in text.splitlines() if line.startswith("Vdsk5 ")][0]
    assert "PWL(0.0p 0.0000 12800.0p 0.0000 12820.0p 0.7000)" in pwl
