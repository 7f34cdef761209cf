# ----------------------------------------------------------------------------
# test_lane.py  Placement and word-reading code of the lane bench
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
import lanemeas as meas  # noqa: E402

UI = 40e-12
VDD = 0.7
AGGRESSOR_TAU = 2.3e-12     # a matched aggressor edge, as the model channel bench gives at tt
STEP = 0.25e-12


def square(t, period, first_rise, high=0.2, low=-0.2):
    """Square wave with 4 ps edges, rising at first_rise + k*period."""
    phase = np.mod(t - first_rise, period)
    edge = 4e-12
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (up - down)


# ---- circular mean
def test_mean_phase_known_answer():
    times = np.array([10e-12, 12e-12, 14e-12]) + 5 * UI
    assert lane.mean_phase(times, UI) == pytest.approx(12e-12, abs=1e-15)


def test_mean_phase_across_the_fold():
    times = np.array([UI - 2e-12, 2e-12, UI - 1e-12, 1e-12]) + 3 * UI
    phase = lane.mean_phase(times, UI)
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)


# ---- selector placement
def selector_data(mux_edge, clock_rise, span=2e-9):
    t = np.arange(0.0, span, STEP)
    period = 2 * UI
    bits = meas.prbs7(int(span / period) + 2)
    index = np.floor((t - mux_edge) / period).astype(int) + 1
    mux = VDD * bits[np.clip(index, 0, bits.size - 1)].astype(float)
    clock = square(t, period, clock_rise)
    return {"time": t, "v(xslice.xtx.ee)": mux,
            "v(xslice.cktx)": clock / 2 + 0.45, "v(xslice.cktxb)": -clock / 2 + 0.45}


@pytest.mark.parametrize("clock_rise, expected", [(10e-12, 30e-12), (50e-12, -10e-12),
                                                   (30e-12, 10e-12)])
def test_selector_shift_sign_and_size(clock_rise, expected):
    # mux edges at 20 ps: the rising clock edge belongs at 40 ps
    data = selector_data(20e-12, clock_rise)
    shift = lane.selector_shift(data, VDD, UI, 0.2e-9)
    assert shift == pytest.approx(expected - 2e-12, abs=0.3e-12)


def test_selector_shift_needs_a_clock():
    data = selector_data(20e-12, 10e-12)
    data["v(xslice.cktx)"] = np.full_like(data["time"], 0.45)
    data["v(xslice.cktxb)"] = np.full_like(data["time"], 0.45)
    with pytest.raises(lane.LaneError):
        lane.selector_shift(data, VDD, UI, 0.2e-9)


# ---- clock edges and pad phase
def test_clock_edges_are_the_rising_ones():
    t = np.arange(0.0, 1e-9, STEP)
    clock = square(t, 2 * UI, 25e-12)
    data = {"time": t, "v(xslice.ckrx)": clock / 2, "v(xslice.ckrxb)": -clock / 2}
    edges = lane.clock_edges(data, 0.1e-9)
    assert np.allclose(np.mod(edges, 2 * UI), 27e-12, atol=0.3e-12)


def test_clock_edges_fail_on_a_dead_clock():
    t = np.arange(0.0, 1e-9, STEP)
    data = {"time": t, "v(xslice.ckrx)": np.zeros_like(t), "v(xslice.ckrxb)": np.zeros_like(t)}
    with pytest.raises((lane.LaneError, meas.MeasureError)):
        lane.clock_edges(data, 0.1e-9)


# ---- victim delay to the transmit pad
LAUNCH = 0.4e-9
LOW, HIGH = 0.30, 0.70
JUNK = (1, 1, 0, 0, 0, 1, 1, 0)   # pad bits before the victim's bit 0 arrives


def pad_wave(delay_ui, words=3, sent=None, edge=8e-12):
    """Transmit pad carrying sent bit k from LAUNCH + delay + k*UI, after a
    few bits of another pattern."""
    sent = meas.prbs7(16 * words) if sent is None else np.asarray(sent)
    slots = list(JUNK) + list(sent)
    first = LAUNCH + (delay_ui - len(JUNK)) * UI
    level = {0: LOW, 1: HIGH}
    corners = [(0.0, level[slots[0]])]
    for k in range(1, len(slots)):
        if slots[k] != slots[k - 1]:
            boundary = first + k * UI
            corners += [(boundary - edge / 2, level[slots[k - 1]]),
                        (boundary + edge / 2, level[slots[k]])]
    t = np.arange(0.0, LAUNCH + 16 * words * UI + STEP / 2, STEP)
    times, values = zip(*corners)
    return t, np.interp(t, times, values)


@pytest.mark.parametrize("delay_ui", [19.3, 18.05, 19.97, 20.02, 24.6])
def test_victim_delay_known_answer(delay_ui):
    t, pad = pad_wave(delay_ui)
    delay = lane.victim_delay(t, pad, meas.prbs7(48), UI, LAUNCH, t[-1])
    assert delay == pytest.approx(delay_ui * UI, abs=0.002 * UI)


def test_victim_delay_needs_pad_transitions():
    t, _ = pad_wave(19.3)
    with pytest.raises(lane.LaneError, match="crosses its mid level"):
        lane.victim_delay(t, np.full_like(t, HIGH), meas.prbs7(48), UI, LAUNCH, t[-1])


def test_victim_delay_fails_on_a_wrong_bit():
    sent = meas.prbs7(48)
    wrong = sent.copy()
    wrong[9] ^= 1
    t, pad = pad_wave(19.3, sent=wrong)
    with pytest.raises(lane.LaneError, match="at no delay"):
        lane.victim_delay(t, pad, sent, UI, LAUNCH, t[-1])


def test_victim_delay_fails_beyond_the_delays_searched():
    t, pad = pad_wave(lane.MAX_DELAY_BITS + 1.3)
    with pytest.raises(lane.LaneError, match="at no delay"):
        lane.victim_delay(t, pad, meas.prbs7(48), UI, LAUNCH, t[-1])


def test_victim_delay_fails_on_an_ambiguous_alignment():
    sent = np.tile([0, 1], 24)
    t, pad = pad_wave(19.3, sent=sent)
    with pytest.raises(lane.LaneError, match=r"at \d+, \d+"):
        lane.victim_delay(t, pad, sent, UI, LAUNCH, t[-1])


def test_victim_delay_fails_on_a_short_window():
    t, pad = pad_wave(19.3)
    with pytest.raises(lane.LaneError, match="at least 16"):
        lane.victim_delay(t, pad, meas.prbs7(48), UI, LAUNCH, LAUNCH + 40 * UI)


def test_victim_delay_fails_on_a_ringing_edge():
    sent = meas.prbs7(48)
    t, pad = pad_wave(19.3)
    rising = int(np.flatnonzero((sent[1:] == 1) & (sent[:-1] == 0))[1]) + 1
    boundary = LAUNCH + (19.3 + rising) * UI
    pad = pad.copy()
    pad[(t > boundary + 8e-12) & (t < boundary + 12e-12)] = LOW
    with pytest.raises(lane.LaneError, match="do not cross"):
        lane.victim_delay(t, pad, sent, UI, LAUNCH, t[-1])


# ---- the victim's delay at the lane's clock shift
def clock_pads(grid_ui, span=2e-9):
    """Forwarded clock pads toggling every UI, half a UI after the grid."""
    t = np.arange(0.0, span, STEP)
    clock = square(t, 2 * UI, LAUNCH + (grid_ui + 0.5) * UI - 2e-12)
    return {"time": t, "v(ctxpadp)": clock / 2 + 0.5, "v(ctxpadn)": -clock / 2 + 0.5}


@pytest.mark.parametrize("grid_ui", [0.3, 0.9, 0.05])
def test_transmit_grid_known_answer(grid_ui):
    grid = lane.transmit_grid(clock_pads(grid_ui), LAUNCH, UI, 0.5e-9)
    assert np.mod(grid - grid_ui * UI + UI / 2, UI) - UI / 2 == pytest.approx(0.0, abs=0.01 * UI)


def test_transmit_grid_fails_on_quiet_pads():
    data = clock_pads(0.3)
    data["v(ctxpadn)"] = data["v(ctxpadp)"]
    with pytest.raises(lane.LaneError):
        lane.transmit_grid(data, LAUNCH, UI, 0.5e-9)


@pytest.mark.parametrize("probe_ui, grid_ui, shift_ui, expected_ui",
                         [(19.30, 0.30, 0.25, 19.55),    # edges on their clock
                          (19.90, 0.30, 0.60, 19.90),    # data after the clock
                          (19.20, 0.30, -0.4, 18.90),    # edges ahead by ISI
                          (19.05, 0.30, 0.00, 18.30),    # beyond EARLY_UI ahead
                          (20.00, 0.95, 0.10, 20.05),
                          (19.96, 0.05, 0.10, 20.15)])
def test_lane_delay_takes_the_clock_instant_of_bit_0(probe_ui, grid_ui, shift_ui, expected_ui):
    delay = lane.lane_delay(probe_ui * UI, grid_ui * UI, shift_ui * UI, UI)
    assert delay == pytest.approx(expected_ui * UI, abs=1e-15)


# ---- smooth bench sources, read back from the deck's text
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
TERM = re.compile(NUMBER + r"\*\(1\+tanh\(\(time-" + NUMBER + r"\)\*" + NUMBER + r"\)\)")


def source_lines(text):
    """B source lines of the deck with their continuations, by name."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("B"):
            name = line.split()[0]
            sources[name] = [line]
        elif line.startswith("+") and name:
            sources[name].append(line)
        else:
            name = None
    return sources


class Wave:
    """A smooth source's level against time, from its deck lines."""

    def __init__(self, lines):
        self.nodes = lines[0].split()[1:3]
        self.start = float(lines[0].split("V=")[1])
        terms = TERM.findall(" ".join(lines[1:]))
        assert len(terms) == "".join(lines[1:]).count("tanh")
        self.half_steps = np.array([float(x[0]) for x in terms])
        self.middles = np.array([float(x[1]) for x in terms])
        rates = {float(x[2]) for x in terms}
        assert len(rates) == 1
        self.rate = rates.pop()

    def __call__(self, t):
        t = np.atleast_1d(np.asarray(t, dtype=float))[:, None]
        steps = self.half_steps * (1 + np.tanh((t - self.middles) * self.rate))
        return self.start + np.sum(steps, axis=1)


def aggressor_waves(text):
    return {name: Wave(lines) for name, lines in source_lines(text).items()
            if name in ("Bagga", "Baggb")}


def misplaced_aggressor_bits(delay, true_delay, aggressor_ui, shifts):
    """Aggressor bits of the lane deck that are not PRBS7 bit k + shift from
    the victim's bit k at the pad plus aggressor_ui, to the transient's end.
    A bit counts when its level or the middle of its edge is wrong."""
    values = {"vdd": VDD, "ui": UI, "corner": "tt", "header": "header.spice",
              "netlist": "cells.spice", "driver_code": 6}
    setting = lane.Setting(30, shifts, None, "bench", 0.5, aggressor_tau=AGGRESSOR_TAU)
    bits = list(meas.prbs7(lane.WORDS * 16))
    tran_end = LAUNCH + (lane.WORDS + 2.5) * 16 * UI
    first = lane.aggressor_start(LAUNCH, delay, aggressor_ui, UI)
    text = lane.deck(values, setting, bits, lane.WORDS, 0.0, first, LAUNCH, tran_end,
                     "lane.dat")[0]
    waves = aggressor_waves(text)
    missed = 0
    for name, shift in (("Bagga", shifts[0]), ("Baggb", shifts[1])):
        wave = waves[name]
        pattern = meas.prbs7(300 + shift)[shift:]
        k = 0
        while True:
            edge = LAUNCH + true_delay + (k + aggressor_ui) * UI
            if edge + UI > tran_end:
                break
            level = wave(edge + UI / 2)[0]
            missed += abs(level - VDD * pattern[k]) > 0.01
            if k and pattern[k] != pattern[k - 1]:
                missed += abs(wave(edge)[0] - VDD / 2) > 0.01
            k += 1
        assert k > 170
    return missed


@pytest.mark.parametrize("aggressor_ui", [0.0, 0.5])
@pytest.mark.parametrize("shifts", [(12, 90), (90, 51)])
def test_aggressors_carry_the_shifted_bits_on_the_victim(aggressor_ui, shifts):
    t, pad = pad_wave(19.3)
    delay = lane.victim_delay(t, pad, meas.prbs7(48), UI, LAUNCH, t[-1])
    assert misplaced_aggressor_bits(delay, 19.3 * UI, aggressor_ui, shifts) == 0


@pytest.mark.parametrize("aggressor_ui", [0.0, 0.5])
@pytest.mark.parametrize("error_ui", [-1, 1])
def test_aggressors_a_ui_off_are_caught(aggressor_ui, error_ui):
    t, pad = pad_wave(19.3 + error_ui)
    delay = lane.victim_delay(t, pad, meas.prbs7(48), UI, LAUNCH, t[-1])
    assert misplaced_aggressor_bits(delay, 19.3 * UI, aggressor_ui, (12, 90)) > 0


def test_aggressors_half_a_ui_off_are_caught():
    delay = 19.3 * UI
    assert misplaced_aggressor_bits(delay, delay, 0.5, (12, 90)) == 0
    assert misplaced_aggressor_bits(delay, delay + UI / 2, 0.0, (12, 90)) > 0


# ---- word outputs
def word_waveforms(words_even, words_odd, change_phase, word):
    count = len(words_even)
    t = np.arange(0.0, (count + 1) * word, 1e-12)
    data = {"time": t}
    slot = np.clip(np.floor((t - change_phase) / word).astype(int), 0, count - 1)
    for k in range(8):
        data[f"v(qe{k})"] = VDD * np.array([w[k] for w in words_even], dtype=float)[slot]
        data[f"v(qo{k})"] = VDD * np.array([w[k] for w in words_odd], dtype=float)[slot]
    return data


def test_received_words_read_between_changes():
    word = 16 * UI
    bits = meas.prbs7(16 * 8)
    even = [bits[16 * n:16 * n + 16:2] for n in range(8)]
    odd = [bits[16 * n + 1:16 * n + 16:2] for n in range(8)]
    data = word_waveforms(even, odd, 100e-12, word)
    got_even, got_odd = lane.received_words(data, VDD, word, 0.0)
    assert np.array_equal(got_even[:7], np.array(even[:7]))
    assert np.array_equal(got_odd[:7], np.array(odd[:7]))


def test_streams_even_first_rebuilds_the_bit_order():
    bits = meas.prbs7(16 * 4)
    even = np.array([bits[16 * n:16 * n + 16:2] for n in range(4)], dtype=np.int8)
    odd = np.array([bits[16 * n + 1:16 * n + 16:2] for n in range(4)], dtype=np.int8)
    streams = lane.streams(even, odd)
    assert np.array_equal(streams[("even first", 0)], bits)
    assert not np.array_equal(streams[("odd first", 0)], bits)


def test_streams_slip_pairs_odd_with_the_next_word():
    bits = meas.prbs7(16 * 5)
    even = np.array([bits[16 * n:16 * n + 16:2] for n in range(5)], dtype=np.int8)
    late_odd = np.array([np.zeros(8)] + [bits[16 * n + 1:16 * n + 16:2] for n in range(4)],
                        dtype=np.int8)
    stream = lane.streams(even, late_odd)[("even first", 1)]
    assert np.array_equal(stream, bits[:16 * 4])


# ---- corner environment
def test_corner_fails_without_signoff_environment(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "RATE_GBPS", "AGGRESSOR_UI", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(lane.LaneError):
        lane.corner()


def test_corner_fails_on_a_missing_header(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"HEADER": str(tmp_path / "absent.spice"), "NETLIST": str(netlist),
              "DIR": str(tmp_path), "VDD": "0.7", "RATE_GBPS": "25",
              "AGGRESSOR_UI": "0", "CORNER": "tt"}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(lane.LaneError):
        lane.corner()


# ---- code and aggressors from the model
def model_result(**changes):
    result = {"code_lane0": 37, "aggressor_shifts": (12, 90), "eye_width_ui": 0.72,
              "sampling_phase_ps": 21.5, "blocks": {"channel": {"vref_v": 0.5412},
                                                    "driver": {"code": 9, "low_v": 0.3481}}}
    result.update(changes)
    return result


def test_driver_from_model_takes_the_calibrated_code():
    assert lane.driver_from_model(model_result()) == (9, pytest.approx(0.3481))
    other = model_result(blocks={"driver": {"code": 6, "low_v": 0.3612}})
    assert lane.driver_from_model(other) == (6, pytest.approx(0.3612))


@pytest.mark.parametrize("blocks", [{"channel": {"vref_v": 0.5412}}, {"driver": {"code": 9}},
                                    {"driver": {"low_v": 0.35}}, {"driver": None}, None,
                                    {"driver": {"code": 16, "low_v": 0.35}},
                                    {"driver": {"code": -1, "low_v": 0.35}},
                                    {"driver": {"code": 9.0, "low_v": 0.35}},
                                    {"driver": {"code": True, "low_v": 0.35}},
                                    {"driver": {"code": 9, "low_v": float("nan")}},
                                    {"driver": {"code": 9, "low_v": "0.35"}}])
def test_driver_from_model_fails_on_a_missing_or_garbled_code(blocks):
    with pytest.raises(lane.LaneError):
        lane.driver_from_model(model_result(blocks=blocks))


def test_driver_from_model_fails_without_blocks():
    result = model_result()
    del result["blocks"]
    with pytest.raises(lane.LaneError, match="driver"):
        lane.driver_from_model(result)


def test_setting_from_model_takes_code_shifts_width_and_phase():
    setting = lane.setting_from_model(model_result())
    assert (setting.code, setting.shifts, setting.source) == (37, (12, 90), "model")
    assert setting.model_width == pytest.approx(0.72)
    assert setting.vref == pytest.approx(0.5412)
    assert setting.model_phase == pytest.approx(21.5)


@pytest.mark.parametrize("changes", [{"code_lane0": 64}, {"code_lane0": -1},
                                     {"code_lane0": 3.0}, {"code_lane0": True},
                                     {"aggressor_shifts": (12,)},
                                     {"aggressor_shifts": (12, 127)},
                                     {"aggressor_shifts": (12, "90")},
                                     {"eye_width_ui": 0.0}, {"eye_width_ui": 1.2},
                                     {"eye_width_ui": float("nan")},
                                     {"eye_width_ui": "0.7"},
                                     {"sampling_phase_ps": float("nan")},
                                     {"sampling_phase_ps": -1.0},
                                     {"sampling_phase_ps": "21.5"},
                                     {"blocks": {"channel": {"vref_v": 0.0}}},
                                     {"blocks": {"channel": {"vref_v": "0.54"}}},
                                     {"blocks": {"channel": {}}}, {"blocks": None}])
def test_setting_from_model_rejects_garbled_values(changes):
    with pytest.raises(lane.LaneError):
        lane.setting_from_model(model_result(**changes))


@pytest.mark.parametrize("missing", ["code_lane0", "aggressor_shifts", "eye_width_ui",
                                     "sampling_phase_ps", "blocks"])
def test_setting_from_model_rejects_a_missing_key(missing):
    result = model_result()
    del result[missing]
    with pytest.raises(lane.LaneError):
        lane.setting_from_model(result)


@pytest.mark.parametrize("model_phase, lane_phase, expected", [
    (21.5, 20.0, 1.5), (20.0, 21.5, -1.5), (39.5, 0.5, -1.0), (0.5, 39.5, 1.0)])
def test_phase_error_folds_across_the_ui(model_phase, lane_phase, expected):
    assert lane.phase_error_ps(model_phase, lane_phase, 40.0) == pytest.approx(expected)


@pytest.mark.parametrize("model_phase, lane_phase, ui", [(float("nan"), 1.0, 40.0),
                                                         (None, 1.0, 40.0), (1.0, 2.0, 0.0)])
def test_phase_error_rejects_bad_input(model_phase, lane_phase, ui):
    with pytest.raises(lane.LaneError):
        lane.phase_error_ps(model_phase, lane_phase, ui)


def test_model_eye_error_known_answer_both_orders():
    assert lane.model_eye_error_pct(0.66, 0.60) == pytest.approx(10.0)
    assert lane.model_eye_error_pct(0.60, 0.66) == pytest.approx(100 * 0.06 / 0.66)


@pytest.mark.parametrize("model_width, lane_width", [(0.6, 0.0), (0.6, -0.5), (None, 0.6),
                                                     (0.6, float("nan"))])
def test_model_eye_error_rejects_bad_widths(model_width, lane_width):
    with pytest.raises(lane.LaneError):
        lane.model_eye_error_pct(model_width, lane_width)


# ---- deck
def lane_deck(code=37, shifts=(12, 90), driver_code=6):
    values = {"vdd": VDD, "ui": UI, "corner": "tt", "header": "header.spice",
              "netlist": "cells.spice", "driver_code": driver_code}
    setting = lane.Setting(code, shifts, None, "bench", 0.5412, aggressor_tau=AGGRESSOR_TAU)
    bits = list(meas.prbs7(3 * 16))
    return lane.deck(values, setting, bits, 3, 0.0, 0.4e-9, 0.4e-9, 2.32e-9, "probe.dat")[0]


def test_deck_sets_the_code_on_the_thermometer_lines():
    text = lane_deck(code=37)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
              if line.startswith("Vtherm")}
    assert len(levels) == 63
    assert all(levels[f"therm{k}"] > 0.6 for k in range(1, 38))
    assert all(levels[f"therm{k}"] == 0.0 for k in range(38, 64))
    slice_line = [line for line in text.splitlines() if line.startswith("Xslice ")][0]
    assert slice_line.split()[-1] == "slicecore"
    assert "therm37" in slice_line.split() and "dsk0" not in slice_line.split()


def test_deck_holds_the_driver_code_on_the_slice():
    for driver_code, levels in ((6, ["0", "{vdd}", "{vdd}", "0"]),
                                (9, ["{vdd}", "0", "0", "{vdd}"])):
        text = lane_deck(driver_code=driver_code)
        sources = {line.split()[1]: line.split()[3] for line in text.splitlines()
                   if line.startswith("Vdrvcal")}
        assert sources == {f"drvcal{bit}": level for bit, level in enumerate(levels)}
        slice_line = [line for line in text.splitlines() if line.startswith("Xslice ")][0]
        assert slice_line.split()[-5:-1] == ["drvcal0", "drvcal1", "drvcal2", "drvcal3"]


def test_deck_refuses_a_driver_code_out_of_range():
    with pytest.raises(lane.drivercal.CalibrationError):
        lane_deck(driver_code=16)


def aggressor_patterns(text):
    return {name: [lines[0].split(None, 3)[3]] + lines[1:]
            for name, lines in source_lines(text).items() if name in ("Bagga", "Baggb")}


def test_deck_shifts_each_aggressor_on_its_own():
    first = aggressor_patterns(lane_deck(shifts=(12, 90)))
    second = aggressor_patterns(lane_deck(shifts=(90, 12)))
    assert first["Bagga"] != first["Baggb"]
    assert first["Bagga"] == second["Baggb"] and first["Baggb"] == second["Bagga"]


def test_deck_aggressors_behind_50_ohm_on_the_near_end():
    resistors = {line.split()[0]: line.split()[1:] for line in lane_deck().splitlines()
                 if line.startswith(("Ragga ", "Raggb "))}
    assert resistors == {"Ragga": ["agga_src", "aggna", "50"],
                         "Raggb": ["aggb_src", "aggnb", "50"]}


def test_deck_aggressor_edges_take_the_models_edge():
    edge = lane.EDGE_PS * 1e-12
    wave = aggressor_waves(lane_deck())["Bagga"]
    rising = np.flatnonzero(wave.half_steps > 0)[0]
    middle = wave.middles[rising]
    t = np.linspace(middle - 3 * edge, middle + 3 * edge, 6001)
    assert np.max(np.gradient(wave(t), t)) == pytest.approx(VDD / (2 * AGGRESSOR_TAU), rel=2e-3)
    assert wave(middle)[0] == pytest.approx(VDD / 2, abs=1e-3)


def test_aggressor_without_an_edge_fails():
    with pytest.raises(lane.LaneError):
        lane.aggressor("agga", [0, 1, 0], 50e-12, UI, VDD, "aggna", None)


def test_aggressor_edge_from_the_model():
    result = {"blocks": {"channel": {"aggressor_tau_ps": 2.25}}}
    assert lane.aggressor_edge_from_model(result) == pytest.approx(2.25e-12)


@pytest.mark.parametrize("result", [{}, {"blocks": {"channel": {}}},
                                    {"blocks": {"channel": {"aggressor_tau_ps": "2"}}},
                                    {"blocks": {"channel": {"aggressor_tau_ps": float("nan")}}},
                                    {"blocks": {"channel": {"aggressor_tau_ps": 0.0}}},
                                    {"blocks": {"channel": {"aggressor_tau_ps": 2.25e-12}}}])
def test_aggressor_edge_garbled_fails(result):
    with pytest.raises(lane.LaneError):
        lane.aggressor_edge_from_model(result)


def test_deck_inputs_keep_the_ramps_midpoint_and_1090_time():
    # tphe0 rises 2 UI after its first launch at 0.4 ns; its source is the complement
    edge = lane.EDGE_PS * 1e-12
    wave = Wave(source_lines(lane_deck())["Btphe0"])
    assert wave.nodes == ["tphe0_pre", "0"]
    assert wave(0.0)[0] == pytest.approx(VDD, abs=1e-6)
    t = np.linspace(0.4e-9 - 2 * edge, 0.4e-9 + 3 * edge, 20001)
    v = wave(t)
    middle = t[np.argmax(v <= VDD / 2)]
    assert middle == pytest.approx(0.4e-9 + edge / 2, abs=0.01e-12)
    t10, t90 = t[np.argmax(v <= 0.9 * VDD)], t[np.argmax(v <= 0.1 * VDD)]
    assert t90 - t10 == pytest.approx(0.8 * edge, rel=2e-3)
    assert wave(0.4e-9 + UI)[0] == pytest.approx(0.0, abs=1e-6)
    assert wave(0.4e-9 + 3 * UI)[0] == pytest.approx(VDD, abs=1e-6)


def test_deck_sources_smooth_but_the_receive_phases():
    text = lane_deck()
    sources = source_lines(text)
    smooth_inputs = ([f"Btphe{k}" for k in range(8)] + [f"Btpho{k}" for k in range(8)]
                     + [f"Bwd{j}" for j in range(16)])
    assert sorted(sources) == sorted(smooth_inputs + ["Bagga", "Baggb"])
    ramps = {line.split()[0]: line for line in text.splitlines() if "PWL(" in line}
    assert sorted(ramps) == sorted([f"Vrphe{k}" for k in range(8)]
                                   + [f"Vrpho{k}" for k in range(8)])
    for name in smooth_inputs + list(ramps):
        net = name[1:]
        assert f"Xdrv_{net} 0 vddbench {net}_pre {net} {lane.DRIVER}" in text


def test_deck_receive_phase_ramps_start_on_the_sampling_edge():
    # rphe0 rises 0.125 UI after the sampling edge at 0.4 ns, its source falling
    line = [x for x in lane_deck().splitlines() if x.startswith("Vrphe0 ")][0]
    tokens = line.split("PWL(")[1].rstrip(")").split()
    times = [float(x.rstrip("p")) * 1e-12 for x in tokens[0::2]]
    levels = [float(x) for x in tokens[1::2]]
    rise = 0.4e-9 + lane.RX_PHASE_UI * UI
    edge = lane.EDGE_PS * 1e-12
    assert np.interp(rise - 1e-15, times, levels) == pytest.approx(VDD)
    assert np.interp(rise + edge / 2, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(rise + edge, times, levels) == pytest.approx(0.0)
    assert np.interp(rise + 2 * UI + edge, times, levels) == pytest.approx(VDD)


def test_ngspice_reads_the_aggressor_as_written(tmp_path):
    lines = lane.aggressor("agga", list(meas.prbs7(40)), 50e-12, UI, VDD, "aggna",
                           AGGRESSOR_TAU)
    deck = ["aggressor source"] + lines + [
        "Rload aggna 0 50", ".tran 1p 1.7n 0 1p", ".control", "run",
        "wrdata out.dat v(agga_src)", ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "out.dat")
    wave = Wave(lines[:-1])
    assert np.max(np.abs(data[:, 1] - wave(data[:, 0]))) < 1e-5
    centres = 50e-12 + lane.EDGE_PS * 0.5e-12 + (np.arange(40) + 0.5) * UI
    levels = np.interp(centres[:-1], data[:, 0], data[:, 1])
    assert np.array_equal(levels > VDD / 2, meas.prbs7(40)[:-1].astype(bool))


def test_deck_has_no_clock_lane_words():
    text = lane_deck()
    assert "clocktx.sp" in text
    slice_line = [line for line in text.splitlines() if line.startswith("Xslice ")][0]
    assert not any(token.startswith("wc") for token in slice_line.split())
    assert "Xtie_wc" not in text


# ---- clock transmitter netlist
def test_clock_transmitter_holds_even_high_on_the_positive_pad():
    path = pathlib.Path(__file__).resolve().parents[1] / "spice" / "clocktx.sp"
    selectors = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[-1] == "cmlsel2":
            selectors[tokens[0]] = tokens[4:8]
    assert selectors == {"xselp": ["vdd", "vss", "vss", "vdd"],
                         "xseln": ["vss", "vdd", "vdd", "vss"]}


# ---- bench clocks
def sine_value(line, t):
    arguments = line.split("SIN(")[1].rstrip(")").split()
    offset, amplitude, frequency, _, _, phase = (float(x) for x in arguments)
    return offset + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase))


@pytest.mark.parametrize("first_rise", [13e-12, 57e-12, 443e-12])
def test_clock_pair_rises_through_its_mid_level_at_first_rise(first_rise):
    lines = lane.clock_pair("cki", "cki", "ckib", first_rise, UI)
    plus, minus = lines[0], lines[2]
    difference = [sine_value(plus, t) - sine_value(minus, t)
                  for t in (first_rise - 1e-12, first_rise, first_rise + 1e-12)]
    assert difference[1] == pytest.approx(0.0, abs=1e-9)
    assert difference[0] < -0.02 and difference[2] > 0.02
    assert "R" in lines[1] and lines[1].split()[-1] == "50"


def test_deck_holds_the_measured_reference_behind_the_lane_share():
    lines = [line.split() for line in lane_deck().splitlines() if line.startswith(("Vref", "Rref", "Cref"))]
    values = {fields[0]: fields[3] for fields in lines}
    assert float(values["Vref"]) == pytest.approx(0.5412)
    assert float(values["Rref"]) == pytest.approx(360.0)
    assert float(values["Cref"]) == pytest.approx(5e-12)


# ---- ngspice statistics
def test_time_points_read_from_the_rusage_lines():
    log = "Transient iterations = 33118\n\nTransient timepoints = 8946\n\nRejected timepoints = 12\n"
    assert lane.time_points(log) == 8946


def test_time_points_missing_fail():
    with pytest.raises(lane.LaneError):
        lane.time_points("Transient iterations = 33118\nRejected timepoints = 12\n")
