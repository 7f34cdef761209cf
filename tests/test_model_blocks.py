# ----------------------------------------------------------------------------
# test_model_blocks.py  Measurements of the model's block benches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import modelblocks  # noqa: E402


# ----------------------------------------------------------------------------
# Aperture
# ----------------------------------------------------------------------------

def test_flip_point_at_the_zero_crossing_of_the_held_value():
    offsets = [-3.0, -2.0, -1.0, 0.0, 1.0]
    held = [0.3, 0.3, 0.1, -0.3, -0.3]   # crosses zero a quarter of the way to 0
    assert modelblocks.flip_point(offsets, held) == pytest.approx(-0.75)


def test_flip_point_ignores_sweep_order():
    offsets = [2.0, 1.0, 0.0, -1.0]
    held = [-0.3, -0.2, 0.2, 0.3]
    assert modelblocks.flip_point(offsets, held) == pytest.approx(0.5)


def test_flip_point_needs_a_change():
    with pytest.raises(modelblocks.BlockError, match="does not change"):
        modelblocks.flip_point([0.0, 1.0, 2.0], [0.3, 0.2, 0.1])
    with pytest.raises(modelblocks.BlockError, match="old value before the new one"):
        modelblocks.flip_point([0.0, 1.0, 2.0], [-0.3, -0.2, 0.1])


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def test_ramp_threshold_rising():
    line = np.arange(-0.010, 0.0101, 0.001)
    decisions = line > 0.0035
    assert modelblocks.ramp_threshold(line, decisions) == pytest.approx(0.0035)


def test_ramp_threshold_falling_and_sign():
    line = np.arange(0.010, -0.0101, -0.001)
    decisions = line > -0.0045
    assert modelblocks.ramp_threshold(line, decisions) == pytest.approx(-0.0045)


def test_ramp_threshold_one_stray_decision_moves_one_step():
    line = np.arange(-0.010, 0.0101, 0.001)
    decisions = line > 0.0035
    decisions[2] = True
    assert modelblocks.ramp_threshold(line, decisions) == pytest.approx(0.0025)


def test_ramp_threshold_without_change_is_none():
    line = np.arange(-0.010, 0.0101, 0.001)
    assert modelblocks.ramp_threshold(line, np.zeros(line.size, bool)) is None


def test_three_sigma_known_sample():
    values = [-1.0, 1.0, -1.0, 1.0]   # mean 0, sample sigma 2/sqrt(3)
    assert modelblocks.three_sigma(values) == pytest.approx(3 * 2 / np.sqrt(3))


def test_three_sigma_takes_the_larger_side():
    values = [1.0, 3.0]               # mean 2, sigma sqrt(2)
    assert modelblocks.three_sigma(values) == pytest.approx(2 + 3 * np.sqrt(2))
    assert modelblocks.three_sigma([-v for v in values]) == pytest.approx(2 + 3 * np.sqrt(2))


def test_three_sigma_rejects_bad_input():
    with pytest.raises(modelblocks.BlockError):
        modelblocks.three_sigma([1.0])
    with pytest.raises(modelblocks.BlockError):
        modelblocks.three_sigma([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Corner and parameter file
# ----------------------------------------------------------------------------

def corner_environ(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in (("VDD", 0.7), ("TEMP", 25), ("RES_SCALE", 1), ("CAP_SCALE", 1),
                        ("WIRE_CAP", 1.5e-16), ("WIRE_SCALE", 1), ("VT_SIGMA_1FIN", 0.012),
                        ("RJ_RMS_PS", 0.5), ("RATE_GBPS", 25), ("AGGRESSOR_UI", 0)):
        environ[f"SIGNOFF_{name}"] = str(value)
    return environ


def test_corner_env_reads_the_ui(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    assert env["ui_ps"] == pytest.approx(40.0)
    assert env["period_ps"] == pytest.approx(80.0)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", ""), ("SIGNOFF_RATE_GBPS", "x"),
                                         ("SIGNOFF_VT_SIGMA_1FIN", "0")])
def test_corner_env_rejects_bad_values(tmp_path, name, value):
    environ = corner_environ(tmp_path)
    environ[name] = value
    with pytest.raises(modelblocks.BlockError):
        modelblocks.corner_env(environ)


def test_params_file_layout(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    samples = modelblocks.grid().size
    step = np.linspace(0, 0.3, samples)
    figures = {
        "channel": {"vref_v": 0.525, "low_v": 0.37, "swing_v": 0.3, "edge_ps": 6.0,
                    "clock_skew_ps": -1.0, "rise": step, "fall": -step,
                    "fext_a": np.zeros(samples), "fext_b": np.zeros(samples)},
        "aperture": {"aperture_ps": -3.0, "aperture_split_ps": 1.0, "aperture_width_ps": 0.5},
        "clock": {"delay_ps": [30.0 + k for k in range(64)], "dcd_3sigma_ps": 1.5},
        "offset": {"offset_3sigma_v": 0.012}}
    path = tmp_path / "model.params"
    modelblocks.write_params(path, env, figures, (31, 77))
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by benches/model.py at corner tt; do not edit"
    assert "shift_a           31" in lines and "shift_b           77" in lines
    assert sum(line.startswith("victim_rise ") for line in lines) == samples
    assert sum(line.startswith("delay_ps ") for line in lines) == 64


# ----------------------------------------------------------------------------
# Channel deck
# ----------------------------------------------------------------------------

def test_channel_deck_settles_its_bias_in_the_operating_point(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    lines = modelblocks.channel_deck(env, "channel.dat", 6)[0].splitlines()
    optran = [line.split() for line in lines if line.startswith("optran")]
    assert len(optran) == 1
    assert lines.index(" ".join(optran[0])) < lines.index("run")
    step, stop = optran[0][4], optran[0][5]
    # biasgen: 10 pF through about 3 kohm, so at least ten time constants
    assert stop.endswith("n") and float(stop[:-1]) >= 10 * 10e-12 * 3e3 * 1e9
    assert step.endswith("p") and float(step[:-1]) <= 1000


def test_channel_deck_guesses_every_bias_node(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    text = modelblocks.channel_deck(env, "channel.dat", 6)[0]
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 1
    biased = [line.split()[3:5] for line in text.splitlines()
              if line.startswith("X") and line.split()[-1] == "biasgen"]
    assert len(biased) == 2
    for pair in biased:
        for node in pair:
            assert f"v({node})={modelblocks.BIAS_GUESS_V}" in nodesets[0]


def test_channel_deck_holds_every_driver_at_the_code(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    lines = modelblocks.channel_deck(env, "channel.dat", 9)[0].splitlines()
    drivers = [line.split() for line in lines if line.startswith("X") and line.split()[-1] == "sstdrv"]
    assert len(drivers) == 5     # victim, two clock pads, two aggressors' own lines
    assert all(tokens[-5:-1] == ["cal0", "cal1", "cal2", "cal3"] for tokens in drivers)
    sources = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Vcal")}
    assert sources == {"cal0": "{vdd}", "cal1": "0", "cal2": "0", "cal3": "{vdd}"}
