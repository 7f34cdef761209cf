# ----------------------------------------------------------------------------
# test_model_blocks.py  Measurements of the model's block benches
# ----------------------------------------------------------------------------

import subprocess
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


def test_ramp_levels_fine_near_the_reference_coarse_beyond():
    levels = np.array(modelblocks.ramp_levels())
    assert levels[0] == pytest.approx(-0.030) and levels[-1] == pytest.approx(0.030)
    assert np.allclose(levels, -levels[::-1])
    steps = np.diff(levels)
    inside = np.abs(levels[:-1] + steps / 2) < 0.015
    assert np.allclose(steps[inside], 0.001) and inside.sum() == 30
    assert np.allclose(steps[~inside], 0.003) and (~inside).sum() == 10


def test_offset_deck_ramps_up_and_down_between_decisions(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    text, probes, end, steps_each, _ = modelblocks.offset_deck(env, 0.4, 0.52, 1, "o.dat")
    period = env["period_ps"]
    ramp = modelblocks.ramp_levels()
    assert steps_each == len(ramp) - 1
    edges = (modelblocks.APERTURE_FIRST + np.arange(2 * steps_each + 1)) * period
    assert end > edges[-1] + modelblocks.READ_AFTER_PS
    line = b_source(text, "Bdata", edges)
    # each decision sees the level set half a period before it, the ramp's
    # first level at the first decision, its top at the turn
    wanted = [ramp[0]] + ramp + ramp[-2::-1][:steps_each - 1]
    assert line - 0.52 == pytest.approx(wanted[:len(edges)], abs=1e-6)
    assert line[steps_each + 1] - 0.52 == pytest.approx(0.030, abs=1e-6)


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


def test_group_keep_picks_the_instanced_copies_of_one_group():
    keep = modelblocks.group_keep("regenerating_pair")
    assert keep("cmlmaster_3_master__cmlsamp_3__Xmaster", "N3")
    assert keep("cmlmaster_3_master__cmlsamp_3__Xmaster", "n4")
    assert not keep("cmlmaster_3_master__cmlsamp_3__Xmaster", "N1")
    assert not keep("cmlmaster_3_master", "N3")
    assert not keep("cmllatch_3_slave__cmlsamp_3__Xslave", "N3")
    slave = modelblocks.group_keep("slave")
    assert slave("cmllatch_0_slave__cmlsamp_0__Xslave", "N6")
    assert not slave("cmlmaster_0_master__cmlsamp_0__Xmaster", "N6")
    assert modelblocks.group_keep(None) is None


def test_group_keep_rejects_an_unknown_group():
    with pytest.raises(modelblocks.BlockError, match="no offset group"):
        modelblocks.group_keep("tail")


SAMPLER_CELLS = """.subckt cmllatch vdd vss vcm d db ck ckb q qb
N1 qb d track vss nmos_slvt nfin=20
N2 q db track vss nmos_slvt nfin=20
N3 qb q hold vss nmos_slvt nfin=20
N4 q qb hold vss nmos_slvt nfin=20
N5 track ckg vss vss nmos_rvt nfin=24
N6 hold ckbg vss vss nmos_rvt nfin=40
.ends
.subckt cmlmaster vdd vss vcm d db ck ckb q qb
N1 qb d track vss nmos_slvt nfin=80
N2 q db track vss nmos_slvt nfin=80
N3 qb q hold vss nmos_slvt nfin=160
N4 q qb hold vss nmos_slvt nfin=160
N5 track ckg vss vss nmos_rvt nfin=96
N6 hold ckbg vss vss nmos_rvt nfin=160
.ends
"""


def test_sampler_copies_rename_master_and_slave_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    text = modelblocks.sampler_copies({"netlist": str(tmp_path / "cells.spice")}, 2)
    for index in range(2):
        assert f".subckt cmlmaster_{index}_master " in text
        assert f".subckt cmllatch_{index}_slave " in text
        assert f".subckt cmlsamp_{index} " in text
        assert f"cmlmaster_{index}_master\n" in text and f"cmllatch_{index}_slave\n" in text
    assert "nfin=160" in text and ".subckt cmllatch_0_master" not in text


def test_sampler_copies_keep_the_order_of_the_draws(tmp_path):
    # master, slave, then the sampler that instances them, for each sampler in
    # turn: the offset deck's seeded draws follow this order
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    text = modelblocks.sampler_copies({"netlist": str(tmp_path / "cells.spice")}, 2)
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == ["cmlmaster_0_master", "cmllatch_0_slave", "cmlsamp_0",
                     "cmlmaster_1_master", "cmllatch_1_slave", "cmlsamp_1"]


def test_sampler_copies_need_the_master_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS.split(".subckt cmlmaster")[0])
    with pytest.raises(modelblocks.BlockError, match="no cmlmaster subckt"):
        modelblocks.sampler_copies({"netlist": str(tmp_path / "cells.spice")}, 1)


@pytest.mark.parametrize("group, devices", [("input_pair", 2), ("regenerating_pair", 2),
                                            ("clock_devices", 2), ("slave", 6), (None, 24)])
def test_each_group_draws_on_its_own_devices(tmp_path, group, devices):
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    text = modelblocks.sampler_copies({"netlist": str(tmp_path / "cells.spice")}, 1)
    drawn, count = modelblocks.mismatch.apply(text, 1, 0.012, keep=modelblocks.group_keep(group))
    assert count == devices


# ----------------------------------------------------------------------------
# Master latch swing
# ----------------------------------------------------------------------------

def latch_waves(high, low, bits, period=80.0, hold_low=None):
    """A master that holds high or low on master (masterb the other way)
    from each rising clock crossing on whole periods, and tracks towards
    the middle in between."""
    t = np.arange(0.0, (len(bits) + 2) * period, 0.5)
    clock = np.sin(2 * np.pi * t / period)
    phase = np.mod(t, period)
    index = np.clip((t // period).astype(int) - 1, 0, len(bits) - 1)
    holding = (phase < period / 2) & (t >= period)
    decided = np.array(bits)[index]
    middle = (high + low) / 2
    master = np.where(holding, np.where(decided == 1, high, low), middle)
    masterb = np.where(holding, np.where(decided == 1, low if hold_low is None else hold_low,
                                         high), middle)
    edges = [period * (k + 1) for k in range(len(bits))]
    return t, clock, master, masterb, edges


BITS = (0, 1, 1, 0, 1, 0)


def test_held_swing_known_levels():
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS)
    result = modelblocks.held_swing(t, clock, master, masterb, BITS, edges, 80.0)
    assert result["latch_swing_v"] == pytest.approx(0.32, abs=1e-6)


def test_held_swing_takes_the_smaller_output_in_either_order():
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS, hold_low=0.40)
    result = modelblocks.held_swing(t, clock, master, masterb, BITS, edges, 80.0)
    assert result["latch_swing_masterb_v"] == pytest.approx(0.22, abs=1e-6)
    assert result["latch_swing_v"] == pytest.approx(0.22, abs=1e-6)
    flipped = [1 - bit for bit in BITS]
    result = modelblocks.held_swing(t, clock, masterb, master, flipped, edges, 80.0)
    assert result["latch_swing_master_v"] == pytest.approx(0.22, abs=1e-6)
    assert result["latch_swing_v"] == pytest.approx(0.22, abs=1e-6)


def test_held_swing_one_weak_hold_sets_the_figure():
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS)
    # the third bit (a 1) holds only 0.5 V on master
    weak = (t >= edges[2]) & (t < edges[2] + 40.0)
    master = np.where(weak, 0.50, master)
    result = modelblocks.held_swing(t, clock, master, masterb, BITS, edges, 80.0)
    assert result["latch_swing_v"] == pytest.approx(0.20, abs=1e-6)


def test_held_swing_reads_after_the_rising_clock_only():
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS)
    with pytest.raises(modelblocks.BlockError, match="no rising crossing"):
        modelblocks.held_swing(t, -clock, master, masterb, BITS, edges, 80.0)
    # half a period late, the reads fall in the track phase, where nothing is held
    late = [edge + 40.0 for edge in edges]
    with pytest.raises(modelblocks.BlockError, match="no rising crossing"):
        modelblocks.held_swing(t, clock, master, masterb, BITS, late, 80.0)


def test_held_swing_wrong_decision_fails():
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS)
    with pytest.raises(modelblocks.BlockError, match="wrong value"):
        modelblocks.held_swing(t, clock, masterb, master, BITS, edges, 80.0)


@pytest.mark.parametrize("change", ["nan", "short", "empty", "one_value", "late"])
def test_held_swing_garbled_input_fails(change):
    t, clock, master, masterb, edges = latch_waves(0.62, 0.30, BITS)
    bits = BITS
    if change == "nan":
        master = master.copy()
        master[100] = np.nan
    elif change == "short":
        masterb = masterb[:-10]
    elif change == "empty":
        t, clock, master, masterb = [], [], [], []
    elif change == "one_value":
        bits = (1,) * len(BITS)
    elif change == "late":
        edges = edges + [edges[-1] + 160.0]
        bits = BITS + (1,)
    with pytest.raises(modelblocks.BlockError):
        modelblocks.held_swing(t, clock, master, masterb, bits, edges, 80.0)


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


# ----------------------------------------------------------------------------
# Offset by device group
# ----------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "benches"))
import offsetgroups  # noqa: E402


def test_offsetgroups_reads_swing_and_groups():
    assert offsetgroups.parse(["0.35", "0.51", "slave"]) == (0.35, 0.51, ["slave"])
    assert offsetgroups.parse(["0.35", "0.51"]) == (0.35, 0.51, list(modelblocks.OFFSET_GROUPS))


@pytest.mark.parametrize("arguments", [[], ["x"], ["0.35"], ["3.5", "0.51"],
                                       ["0.35", "x"], ["0.35", "1.2"],
                                       ["0.35", "0.51", "tail"]])
def test_offsetgroups_rejects_bad_arguments(arguments):
    with pytest.raises(modelblocks.BlockError):
        offsetgroups.parse(arguments)


def test_offsetgroups_without_corner_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offsetgroups.py"), "0.35",
                             "0.51"],
                            capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_" in result.stderr


@pytest.mark.parametrize("deck", ["aperture", "latch", "offset"])
def test_sampler_decks_start_at_the_bias_levels(tmp_path, deck):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    if deck == "aperture":
        text = modelblocks.aperture_deck(env, 0.4, 0.52, 0.37, 0.3, 10.0, "a.dat")[0]
    elif deck == "latch":
        text = modelblocks.latch_deck(env, 0.4, 0.52, 0.37, 0.3, "l.dat")[0]
    else:
        text = modelblocks.offset_deck(env, 0.4, 0.52, 1, "o.dat")[0]
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 1
    for node in ("ibias", "vcm", "vlatch", "xbias.rep"):
        assert f"v({node})={modelblocks.BIAS_GUESS_V}" in nodesets[0]
    samplers = [line.split() for line in text.splitlines() if line.startswith("Xsamp")]
    assert samplers and all(words[3] == "vlatch" for words in samplers)


def b_source(text, name, t_ps):
    """The value of deck text's B source name at the times t_ps."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    expression = lines[first].split("V=", 1)[1]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        expression += line[1:].strip()
    scope = {"time": np.asarray(t_ps, dtype=float) * 1e-12, "tanh": np.tanh,
             "floor": np.floor}
    return eval(expression, {"__builtins__": {}}, scope) * np.ones(np.shape(t_ps))


def test_latch_deck_settles_each_bit_before_the_master_tracks_it(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    (tmp_path / "cells.spice").write_text(SAMPLER_CELLS)
    text, probes, end, edges = modelblocks.latch_deck(env, 0.4, 0.52, 0.37, 0.3, "l.dat")
    source = next(line for line in text.splitlines() if line.startswith("Vdata"))
    values = source[source.index("PWL(") + 4:source.rindex(")")].split()
    times = [float(value[:-1]) for value in values[0::2]]
    levels = [float(value) for value in values[1::2]]
    period = env["period_ps"]
    assert len(edges) == len(modelblocks.LATCH_BITS) and end > edges[-1] + period / 2
    for edge, bit in zip(edges, modelblocks.LATCH_BITS):
        # the master tracks in the half period before each rising clock crossing
        for instant in (edge - period / 2, edge):
            assert np.interp(instant, times, levels) == pytest.approx(0.37 + 0.3 * bit)


# ----------------------------------------------------------------------------
# Selector
# ----------------------------------------------------------------------------

PERIOD = 80.0


def square(t, delay=12.0, edge=10.0):
    """+1 in the first half of each period after delay, -1 in the second,
    with linear edges."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return 2 * (rise - fall) - 1


def selector_waves(q_swing, qb_swing, periods=10):
    t = np.arange(0.0, periods * PERIOD + 0.5, 1.0)
    s = square(t)
    return t, 0.45 + q_swing / 2 * s, 0.45 - qb_swing / 2 * s


def test_selector_swing_known_answer():
    t, q, qb = selector_waves(0.30, 0.25)
    result = modelblocks.settled_swing(t, q, qb, PERIOD, 6 * PERIOD, 4)
    assert result["swing_q_v"] == pytest.approx(0.30, abs=1e-9)
    assert result["swing_qb_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["selector_swing_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["common_mode_v"] == pytest.approx(0.45, abs=1e-3)


def test_selector_swing_takes_the_smaller_output_in_either_order():
    t, q, qb = selector_waves(0.30, 0.25)
    assert modelblocks.settled_swing(t, qb, q, PERIOD, 6 * PERIOD, 4)[
        "selector_swing_v"] == pytest.approx(0.25, abs=1e-9)
    t, q, qb = selector_waves(0.22, 0.31)
    assert modelblocks.settled_swing(t, q, qb, PERIOD, 6 * PERIOD, 4)[
        "selector_swing_v"] == pytest.approx(0.22, abs=1e-9)


@pytest.mark.parametrize("weak", [6, 9])
def test_selector_swing_takes_the_smallest_period(weak):
    t, q, qb = selector_waves(0.30, 0.30)
    period = (t >= weak * PERIOD) & (t <= (weak + 1) * PERIOD)
    q[period] = 0.45 + (q[period] - 0.45) * 0.6
    result = modelblocks.settled_swing(t, q, qb, PERIOD, 6 * PERIOD, 4)
    assert result["swing_q_v"] == pytest.approx(0.18, abs=1e-9)
    assert result["swing_qb_v"] == pytest.approx(0.30, abs=1e-9)


def test_selector_swing_needs_a_full_rate_pattern():
    t, q, qb = selector_waves(0.30, 0.30)
    slow = 0.45 + 0.15 * square(t / 2)
    with pytest.raises(modelblocks.BlockError, match="not twice"):
        modelblocks.settled_swing(t, slow, 0.9 - slow, PERIOD, 6 * PERIOD, 4)
    with pytest.raises(modelblocks.BlockError, match="not twice"):
        modelblocks.settled_swing(t, q + 0.5, qb, PERIOD, 6 * PERIOD, 4)


@pytest.mark.parametrize("garble", ["nan", "short", "lengths", "late"])
def test_selector_swing_rejects_garbled_waves(garble):
    t, q, qb = selector_waves(0.30, 0.30)
    start = 6 * PERIOD
    if garble == "nan":
        q[700] = np.nan
    elif garble == "short":
        t, q, qb = t[:700], q[:700], qb[:700]
    elif garble == "lengths":
        qb = qb[:-1]
    elif garble == "late":
        start = 9 * PERIOD
    with pytest.raises(modelblocks.BlockError):
        modelblocks.settled_swing(t, q, qb, PERIOD, start, 4)


def fake_selector_run(tmp_path, monkeypatch, rows):
    env = modelblocks.corner_env(corner_environ(tmp_path))

    def write(workdir, name, text, marker):
        if rows is not None:
            Path(workdir).mkdir(parents=True, exist_ok=True)
            Path(workdir, "selector.dat").write_text(rows)
        return 0.5

    monkeypatch.setattr(modelblocks, "run_ngspice", write)
    return modelblocks.selector_swing(env, tmp_path / "selector")


def wrdata_rows(q_swing, qb_swing, current=-0.7e-3):
    t, q, qb = selector_waves(q_swing, qb_swing)
    ck = 0.5 + 0.2 * square(t, delay=0.0, edge=12.0)
    lines = ["time v(ck) v(ckb) v(q) v(qb) i(vsel)"]
    lines += [f"{a * 1e-12:.6e} {b:.6f} {1 - b:.6f} {c:.6f} {d:.6f} {current:.6e}"
              for a, b, c, d in zip(t, ck, q, qb)]
    return "\n".join(lines) + "\n"


def test_selector_bench_reads_its_data_file(tmp_path, monkeypatch):
    result = fake_selector_run(tmp_path, monkeypatch, wrdata_rows(0.34, 0.32))
    assert result["selector_swing_v"] == pytest.approx(0.32, abs=1e-4)
    assert result["selector_current_a"] == pytest.approx(0.7e-3, rel=1e-3)
    assert result["cpu_s"] == 0.5


@pytest.mark.parametrize("rows", [None, "", "time v(q) v(qb)\n0 0.1 0.2\n1e-12 0.1 0.2\n",
                                  "garbled"])
def test_selector_bench_fails_without_its_data(tmp_path, monkeypatch, rows):
    if rows == "garbled":
        rows = wrdata_rows(0.34, 0.32).replace("\n5.", "\n5.x", 1)
    with pytest.raises((modelblocks.BlockError, modelblocks.lanemeas.MeasureError)):
        fake_selector_run(tmp_path, monkeypatch, rows)


def test_selector_deck_holds_the_inputs_of_the_clock_transmitter(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    text = modelblocks.selector_deck(env, "selector.dat")[0]
    deck = [line.split() for line in text.splitlines()
            if line.startswith("X") and line.split()[-1] == "cmlsel2"]
    clocktx = [line.split() for line in (ROOT / "spice" / "clocktx.sp").read_text().splitlines()
               if line.startswith("xselp ")]
    assert len(deck) == 1 and len(clocktx) == 1
    rails = {"vdd": "high", "vddtx": "high", "vss": "low", "0": "low"}
    assert [rails[pin] for pin in deck[0][4:8]] == [rails[pin] for pin in clocktx[0][4:8]]
    assert "Rckp ckp_src ck 50" in text and "Rckn ckn_src ckb 50" in text
    assert "Xconv vddtx 0 q qb cmos cml2cmos" in text


@pytest.mark.parametrize("deck, count", [("channel", 1),     # the victim
                                         ("aggressor", 2),   # two aggressors' own lines
                                         ("clock", 2)])      # one a clock pad
def test_channel_decks_hold_every_driver_at_the_code(tmp_path, deck, count):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    build = {"channel": modelblocks.channel_deck, "clock": modelblocks.clock_lane_deck,
             "aggressor": lambda *args: modelblocks.aggressor_deck(*args, 2.5)}[deck]
    lines = build(env, f"{deck}.dat", 9)[0].splitlines()
    drivers = [line.split() for line in lines if line.startswith("X") and line.split()[-1] == "sstdrv"]
    assert len(drivers) == count
    assert all(tokens[-5:-1] == ["cal0", "cal1", "cal2", "cal3"] for tokens in drivers)
    sources = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Vcal")}
    assert sources == {"cal0": "{vdd}", "cal1": "0", "cal2": "0", "cal3": "{vdd}"}
    assert sum(line.startswith("optran ") for line in lines) == 1


def test_clock_lane_deck_runs_until_its_reading_ends(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    text, probes, end = modelblocks.clock_lane_deck(env, "clock.dat", 6)
    period = env["period_ps"]
    window = end - modelblocks.CLOCK_SETTLE * period
    assert modelblocks.CLOCK_CROSSINGS * period < window < (modelblocks.CLOCK_CROSSINGS + 2) * period
    assert f".tran 1.0p {end:.1f}p 0 1.0p" in text.splitlines()
    assert probes == ["v(crxpadp)", "v(crxpadn)"]
    # both pads run: each selector's inputs are held apart
    assert "Xsel_cp vddtx 0 vcmtx de_cp deb_cp do_cp dob_cp" in text
    assert "Bde_cp de_cp_pre 0 V=0" in text and "Bdo_cp do_cp_pre 0 V=0.7" in text


@pytest.mark.parametrize("tau", [2.0, 4.0])
def test_aggressors_take_the_matched_edge(tmp_path, tau):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    env["netlist"] = tmp_path / "cells.spice"
    text, _, end, aggressor = modelblocks.aggressor_deck(env, "aggressor.dat", 6, tau)
    t = np.arange(0.0, end, 0.05)
    for name in ("a", "b"):
        level = b_source(text, f"Bagg_{name}", t)
        middle = aggressor + modelblocks.EDGE_PS / 2
        # the ramp's midpoint and a tanh edge of tau, up then down one span later
        assert np.interp(0.35, level[t < middle + 30], t[t < middle + 30]) == pytest.approx(
            middle, abs=0.05)
        assert np.max(np.gradient(level, t)) == pytest.approx(0.7 / (2 * tau), rel=1e-3)
        assert level[np.argmin(np.abs(t - (middle + modelblocks.RESPONSE_SPAN / 2)))] == (
            pytest.approx(0.7, abs=1e-6))
        assert np.min(np.gradient(level, t)) == pytest.approx(-0.7 / (2 * tau), rel=1e-3)
        assert level[0] == pytest.approx(0.0, abs=1e-9) and level[-1] == pytest.approx(0.0, abs=1e-6)


def test_edge_deck_tries_each_edge(tmp_path):
    env = modelblocks.corner_env(corner_environ(tmp_path))
    taus = (1.5, 3.0, 6.0)
    text, probes, end, launch = modelblocks.edge_deck(env, "edge.dat", taus)
    assert probes == ["v(n0)", "v(n1)", "v(n2)"]
    t = np.arange(0.0, end, 0.01)
    for index, tau in enumerate(taus):
        level = b_source(text, f"Be{index}", t)
        assert np.max(np.gradient(level, t)) == pytest.approx(0.7 / (2 * tau), rel=1e-3)
        assert f"Re{index} e{index}_src n{index} 50" in text


def test_peak_slope_known_answer():
    t = np.arange(0.0, 200.0, 0.01)
    v = 0.35 * (1 + np.tanh((t - 100.0) / 3.0)) - 0.2 * (1 + np.tanh((t - 150.0) / 1.0))
    assert modelblocks.peak_slope(t, v, 50.0, 130.0) == pytest.approx(0.7 / 6.0, rel=1e-3)
    # the steeper falling edge counts as well
    assert modelblocks.peak_slope(t, v, 50.0, 190.0) == pytest.approx(0.2, rel=1e-3)
    assert modelblocks.peak_slope(t, -v, 50.0, 130.0) == pytest.approx(0.7 / 6.0, rel=1e-3)


@pytest.mark.parametrize("t, v", [(np.arange(3.0), np.zeros(3)),
                                  (np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4)),
                                  (np.arange(10.0), np.full(10, np.nan))])
def test_peak_slope_garbled_fails(t, v):
    with pytest.raises(modelblocks.BlockError):
        modelblocks.peak_slope(t, v, 0.5, 9.0 if t.size > 3 else 1.5)


def test_matching_tau_known_answer():
    taus = [1.0, 2.0, 4.0, 8.0]
    slopes = [0.08, 0.04, 0.02, 0.01]          # slope = 0.08 / tau
    assert modelblocks.matching_tau(taus, slopes, 0.04) == pytest.approx(2.0)
    assert modelblocks.matching_tau(taus, slopes, 0.08 / 3.0) == pytest.approx(3.0, rel=1e-6)
    assert modelblocks.matching_tau(taus, slopes, 0.08) == pytest.approx(1.0)


@pytest.mark.parametrize("taus, slopes, target", [
    ([1.0, 2.0, 4.0], [0.08, 0.04, 0.02], 0.09),     # steeper than every edge tried
    ([1.0, 2.0, 4.0], [0.08, 0.04, 0.02], 0.01),     # slower than every edge tried
    ([1.0, 2.0, 4.0], [0.02, 0.04, 0.08], 0.03),     # slopes rise as the edge slows
    ([2.0, 1.0, 4.0], [0.04, 0.08, 0.02], 0.03),     # edges out of order
    ([1.0], [0.08], 0.08),
    ([1.0, 2.0, 4.0], [0.08, 0.0, -0.02], 0.03),     # no pad edge
])
def test_matching_tau_refuses(taus, slopes, target):
    with pytest.raises(modelblocks.BlockError):
        modelblocks.matching_tau(taus, slopes, target)


def test_bench_clock_crosses_on_whole_periods_with_the_bench_edge():
    lines = modelblocks.clock_sources("ck", 80.0, 0.3, 0.7, modelblocks.EDGE_PS)
    text = "\n".join(lines)
    t = np.arange(0.0, 800.0, 0.01)
    plus, minus = b_source(text, "Bckp", t), b_source(text, "Bckn", t)
    difference = (plus - minus)[t > 10.0]
    later = t[t > 10.0]
    rising = later[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
    falling = later[1:][(difference[:-1] >= 0) & (difference[1:] < 0)]
    assert np.allclose(rising, np.arange(80.0, 800.0, 80.0), atol=0.02)
    assert np.allclose(falling, np.arange(40.0, 800.0, 80.0), atol=0.02)
    assert plus[0] == pytest.approx(0.5, abs=1e-6) and minus[0] == pytest.approx(0.5, abs=1e-6)
    # the levels of the ramp clock, and its 10-90 % time (0.8 of the edge)
    assert plus.max() == pytest.approx(0.7, abs=1e-4) and plus.min() == pytest.approx(0.3, abs=1e-4)
    one = (t >= 80.0 - 20.0) & (t <= 80.0 + 20.0)
    ten, ninety = (np.interp(level, plus[one], t[one]) for level in (0.34, 0.66))
    assert ninety - ten == pytest.approx(0.8 * modelblocks.EDGE_PS, rel=1e-3)


# ---- forwarded clock's delay from a running clock
def running_clock(delay, ui=40.0, end=2000.0, step=0.5):
    t = np.arange(0.0, end, step)
    return t, 0.2 * np.sin(np.pi * (t - 480.0 - delay) / ui)


@pytest.mark.parametrize("delay, near", [(42.3, 43.7), (42.3, 30.0), (2.3, 4.0), (39.8, 41.0),
                                         (40.4, 38.5)])
def test_clock_pad_delay_known_answer(delay, near):
    t, clock = running_clock(delay)
    found = modelblocks.clock_pad_delay(t, clock, 480.0, 40.0, 800.0, 1900.0, near)
    assert found == pytest.approx(delay - 40.0 * round((delay - near) / 40.0), abs=0.05)


def test_clock_pad_delay_follows_the_launch():
    t, clock = running_clock(42.3)
    assert modelblocks.clock_pad_delay(t, clock, 470.0, 40.0, 800.0, 1900.0, 52.0) == \
        pytest.approx(52.3, abs=0.05)


def test_clock_pad_delay_fails_on_a_dead_or_jumbled_clock():
    t, clock = running_clock(42.3)
    with pytest.raises(modelblocks.BlockError, match="rise"):
        modelblocks.clock_pad_delay(t, np.zeros_like(t) + 0.1, 480.0, 40.0, 800.0, 1900.0, 43.0)
    jumbled = np.where(t < 1350.0, clock, 0.2 * np.sin(np.pi * (t - 500.0) / 40.0))
    with pytest.raises(modelblocks.BlockError, match="no phase"):
        modelblocks.clock_pad_delay(t, jumbled, 480.0, 40.0, 800.0, 1900.0, 43.0)


def test_clock_path_failure_is_a_block_error(tmp_path, monkeypatch):
    def cut(*arguments, **keywords):
        raise modelblocks.clockbench.ClockError("table.dat: transient stopped")
    monkeypatch.setattr(modelblocks.clockbench, "code_table", cut)
    with pytest.raises(modelblocks.BlockError, match="clock path: table.dat"):
        modelblocks.clock_figures({"period_ps": 80.0}, tmp_path)


def test_unordered_source_times_are_a_block_error():
    with pytest.raises(modelblocks.BlockError, match="source x"):
        modelblocks.level_source("x", "n", 0.0, [0.7, 0.0], [20.0, 10.0], 12.0, 5.0)
