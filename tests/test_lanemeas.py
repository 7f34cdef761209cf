# ----------------------------------------------------------------------------
# test_lanemeas.py  Known-answer tests of the lane measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lanemeas                                        # noqa: E402
from lanemeas import MeasureError                      # noqa: E402

UI   = 40e-12
PS   = 1e-12
VREF = 0.525
RAMP = 8e-12
STEP = 0.25e-12


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def waveform(levels, edges, start=0.0):
    """Piecewise-linear NRZ waveform on a fine grid.

    levels[k] is the level of bit k, edges[k] the crossing time of the
    boundary between bits k and k+1, at the middle of a linear ramp.
    """
    points = [(start, levels[0])]
    for k, edge in enumerate(edges):
        if levels[k] != levels[k + 1]:
            points.append((edge - RAMP / 2, levels[k]))
            points.append((edge + RAMP / 2, levels[k + 1]))
    end = start + len(levels) * UI
    points.append((end, levels[-1]))
    corner_times, corner_values = zip(*points)
    t = np.arange(start, end + STEP / 2, STEP)
    return t, np.interp(t, corner_times, corner_values)


def nrz(bits, high=0.1, low=-0.1, offsets=None):
    """Levels around VREF and boundaries at k*UI plus an offset each."""
    levels = [VREF + (high if bit else low) for bit in bits]
    boundaries = UI * np.arange(1, len(bits))
    if offsets is not None:
        boundaries = boundaries + np.asarray(offsets)
    return levels, boundaries


def write_wrdata(path, names, columns, cut=None):
    """Text as ngspice wrdata writes it (wr_singlescale, wr_vecnames)."""
    lines = [" " + "".join(f"{name:<16s}" for name in names) + "\n"]
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " for value in row) + "\n")
    text = "".join(lines)
    if cut is not None:
        text = text[:cut]
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_wrdata_reads_ngspice_layout(tmp_path):
    time = np.arange(5) * 1e-12
    inside = np.array([0.35, 0.40, 0.45, 0.50, 0.55])
    supply = -np.array([1.0, 1.1, 1.2, 1.3, 1.4]) * 1e-3
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(xrx.in)", "i(vvdd)"],
                        [time, inside, supply])

    data = lanemeas.read_wrdata(path, ["V(XRX.IN)", "i(vvdd)"])
    assert set(data) == {"time", "V(XRX.IN)", "i(vvdd)"}
    assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
    assert np.allclose(data["V(XRX.IN)"], inside, rtol=1e-8, atol=0)
    assert np.allclose(data["i(vvdd)"], supply, rtol=1e-8, atol=0)


def test_wrdata_picks_columns_by_name(tmp_path):
    time = np.arange(3) * 1e-12
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(a)", "v(b)"],
                        [time, [1.0, 1.0, 1.0], [2.0, 2.0, 2.0]])
    data = lanemeas.read_wrdata(path, ["v(b)", "v(a)"])
    assert np.all(data["v(b)"] == 2.0)
    assert np.all(data["v(a)"] == 1.0)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        lanemeas.read_wrdata(tmp_path / "absent.txt", ["v(in)"])


def test_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        lanemeas.read_wrdata(path, ["v(in)"])


def test_wrdata_missing_header(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.00000000e+00  3.50000000e-01 \n"
                    " 1.00000000e-12  3.60000000e-01 \n")
    with pytest.raises(MeasureError, match="header"):
        lanemeas.read_wrdata(path, ["v(in)"])


def test_wrdata_missing_name(tmp_path):
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(in)"],
                        [[0.0, 1e-12], [0.3, 0.4]])
    with pytest.raises(MeasureError, match="v\\(out\\)"):
        lanemeas.read_wrdata(path, ["v(out)"])


def test_wrdata_names_as_one_string(tmp_path):
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(in)"],
                        [[0.0, 1e-12], [0.3, 0.4]])
    with pytest.raises(MeasureError):
        lanemeas.read_wrdata(path, "v(in)")


def test_wrdata_garbled_token(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time            v(in)           \n"
                    " 0.00000000e+00  3.50000000e-01 \n"
                    " 1.00000000e-12  3.6000#000e-01 \n"
                    " 2.00000000e-12  3.70000000e-01 \n")
    with pytest.raises(MeasureError, match="non-numeric"):
        lanemeas.read_wrdata(path, ["v(in)"])


def test_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time            v(in)           v(ref)          \n"
                    " 0.00000000e+00  3.50000000e-01  5.25000000e-01 \n"
                    " 1.00000000e-12  3.60000000e-01 \n"
                    " 2.00000000e-12  3.70000000e-01  5.25000000e-01 \n")
    with pytest.raises(MeasureError, match="columns"):
        lanemeas.read_wrdata(path, ["v(in)"])


@pytest.mark.parametrize("keep", [-1, -5, -20, -40])
def test_wrdata_last_row_cut(tmp_path, keep):
    """Cut mid-line: inside the last value, between values, inside time."""
    time = np.arange(4) * 1e-12
    full = write_wrdata(tmp_path / "full.txt", ["time", "v(in)", "v(ref)"],
                        [time, [0.3, 0.4, 0.5, 0.6], [0.525] * 4])
    length = len(full.read_text())
    path = write_wrdata(tmp_path / "cut.txt", ["time", "v(in)", "v(ref)"],
                        [time, [0.3, 0.4, 0.5, 0.6], [0.525] * 4],
                        cut=length + keep - 1)
    with pytest.raises(MeasureError):
        lanemeas.read_wrdata(path, ["v(in)", "v(ref)"])


def test_wrdata_time_not_increasing(tmp_path):
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(in)"],
                        [[0.0, 2e-12, 2e-12, 3e-12], [0.3, 0.4, 0.5, 0.6]])
    with pytest.raises(MeasureError, match="time"):
        lanemeas.read_wrdata(path, ["v(in)"])


def test_wrdata_nan(tmp_path):
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(in)"],
                        [[0.0, 1e-12, 2e-12], [0.3, float("nan"), 0.5]])
    with pytest.raises(MeasureError, match="NaN"):
        lanemeas.read_wrdata(path, ["v(in)"])


def test_window_beyond_a_short_file(tmp_path):
    """A run that stopped early must not give an eye, energy or bits."""
    bits = lanemeas.prbs7(127)
    levels, edges = nrz(bits)
    t, v = waveform(levels, edges)
    stop = t <= 60 * UI
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(xrx.in)"],
                        [t[stop], v[stop]])
    data = lanemeas.read_wrdata(path, ["v(xrx.in)"])
    t, v = data["time"], data["v(xrx.in)"]

    with pytest.raises(MeasureError, match="not covered"):
        lanemeas.eye(t, v, VREF, UI, 0.0, 127 * UI)
    with pytest.raises(MeasureError, match="not covered"):
        lanemeas.energy_per_bit(t, np.full_like(t, 1e-3), 0.7, 0.0, 127 * UI, 127)
    with pytest.raises(MeasureError, match="outside"):
        lanemeas.sample_bits(t, v, VREF, UI / 2, UI, 127)
    with pytest.raises(MeasureError, match="outside"):
        lanemeas.check_transitions(bits, t, v, VREF, UI / 2, UI)


# ----------------------------------------------------------------------------
# prbs7
# ----------------------------------------------------------------------------

def test_prbs7_period_and_weight():
    bits = lanemeas.prbs7(3 * 127)
    assert len(bits) == 3 * 127
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_polynomial():
    """x^7 + x^6 + 1: every bit is the xor of the bits 6 and 7 before it."""
    bits = lanemeas.prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs7_seed():
    assert list(lanemeas.prbs7(8)) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert not np.array_equal(lanemeas.prbs7(20, seed=0x01), lanemeas.prbs7(20))
    with pytest.raises(MeasureError):
        lanemeas.prbs7(10, seed=0)
    with pytest.raises(MeasureError):
        lanemeas.prbs7(10, seed=0x80)


# ----------------------------------------------------------------------------
# sample_bits
# ----------------------------------------------------------------------------

def test_sample_bits_recovers_pattern():
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits))
    assert np.array_equal(lanemeas.sample_bits(t, v, VREF, UI / 2, UI, 127), bits)


def test_sample_bits_inverted_polarity():
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits, high=-0.1, low=0.1))
    assert np.array_equal(lanemeas.sample_bits(t, v, VREF, UI / 2, UI, 127), 1 - bits)


def test_sample_bits_uses_reference():
    """Against a reference above every level, every bit is 0."""
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits))
    assert not lanemeas.sample_bits(t, v, VREF + 0.2, UI / 2, UI, 127).any()


# ----------------------------------------------------------------------------
# compare_bits
# ----------------------------------------------------------------------------

def test_compare_delay_and_two_errors():
    sent = lanemeas.prbs7(300)
    received = np.concatenate([[1, 0, 1, 1, 0], sent]).astype(int)
    received[5 + 40] ^= 1
    received[5 + 200] ^= 1
    assert lanemeas.compare_bits(sent, received, 20) == (2, 300, 5)


def test_compare_counts_first_and_last_bit():
    sent = lanemeas.prbs7(200)
    received = np.concatenate([[0, 1, 1], sent]).astype(int)
    received[3] ^= 1
    received[-1] ^= 1
    assert lanemeas.compare_bits(sent, received, 10) == (2, 200, 3)


def test_compare_zero_latency_and_short_received():
    sent = lanemeas.prbs7(200)
    assert lanemeas.compare_bits(sent, sent[:150], 0) == (0, 150, 0)


def test_compare_tie_takes_smallest_latency():
    sent = lanemeas.prbs7(400)
    assert lanemeas.compare_bits(sent[:200], sent, 200) == (0, 200, 0)
    alternating = np.tile([0, 1], 50)
    assert lanemeas.compare_bits(alternating, alternating, 6) == (0, 100, 0)


def test_compare_empty_overlap():
    with pytest.raises(MeasureError, match="overlap"):
        lanemeas.compare_bits([0, 1, 1, 0], [1, 0, 1], 5)


def test_compare_rejects_non_bits():
    with pytest.raises(MeasureError):
        lanemeas.compare_bits([0, 1, 2], [0, 1, 1], 0)


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_direction():
    t = np.array([0.0, 10.0, 20.0, 40.0, 60.0]) * PS
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    times, directions = lanemeas.crossings(t, v, 0.25, 0.0, 60 * PS)
    assert times == pytest.approx([12.5 * PS, 55.0 * PS], abs=1e-18)
    assert list(directions) == [1, -1]


def test_crossings_falling_first():
    t = np.array([0.0, 10.0, 20.0, 40.0, 60.0]) * PS
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0])
    times, directions = lanemeas.crossings(t, v, 0.25, 0.0, 60 * PS)
    assert times == pytest.approx([17.5 * PS, 45.0 * PS], abs=1e-18)
    assert list(directions) == [-1, 1]


def test_crossings_window():
    t = np.array([0.0, 10.0, 20.0, 40.0, 60.0]) * PS
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    times, directions = lanemeas.crossings(t, v, 0.25, 20 * PS, 60 * PS)
    assert times == pytest.approx([55.0 * PS], abs=1e-18)
    assert list(directions) == [-1]
    with pytest.raises(MeasureError, match="not covered"):
        lanemeas.crossings(t, v, 0.25, 0.0, 70 * PS)


# ----------------------------------------------------------------------------
# eye
# ----------------------------------------------------------------------------

def alternate(count, early, late):
    return [early if k % 2 == 0 else late for k in range(count)]


def test_eye_width_plus_minus_3ps():
    bits = np.tile([1, 0], 20)
    t, v = waveform(*nrz(bits, offsets=alternate(39, -3 * PS, 3 * PS)))
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 40 * UI)
    assert result.width_s == pytest.approx(34 * PS, abs=0.1 * PS)
    assert result.width_ui == pytest.approx(34 / 40, abs=0.1 / 40)
    assert result.centre_s == pytest.approx(20 * PS, abs=0.1 * PS)
    assert result.crossings == 39
    assert result.bits == 40


def test_eye_width_prbs_random_side():
    bits = lanemeas.prbs7(127)
    generator = np.random.default_rng(7)
    offsets = generator.choice([-3 * PS, 3 * PS], size=126)
    t, v = waveform(*nrz(bits, offsets=offsets))
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 127 * UI)
    assert result.width_s == pytest.approx(34 * PS, abs=0.1 * PS)
    assert result.crossings == np.count_nonzero(bits[1:] != bits[:-1])


def test_eye_width_straddles_fold():
    """Crossings at phases UI-2 ps and +2 ps are one 4 ps spread."""
    bits = np.tile([1, 0], 20)
    t, v = waveform(*nrz(bits, offsets=alternate(39, -2 * PS, 2 * PS)))
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 40 * UI)
    assert result.width_s == pytest.approx(36 * PS, abs=0.1 * PS)
    assert result.centre_s == pytest.approx(20 * PS, abs=0.1 * PS)


def test_eye_centre_follows_crossings():
    bits = np.tile([1, 0], 20)
    offsets = alternate(39, 7 * PS, 13 * PS)
    t, v = waveform(*nrz(bits, offsets=offsets))
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 40 * UI)
    assert result.width_s == pytest.approx(34 * PS, abs=0.1 * PS)
    assert result.centre_s == pytest.approx(30 * PS, abs=0.1 * PS)


def test_eye_height_weak_high():
    bits = lanemeas.prbs7(127)
    levels, edges = nrz(bits, high=0.12, low=-0.08)
    weak = int(np.flatnonzero(bits)[10])
    levels[weak] = VREF + 0.05
    t, v = waveform(levels, edges)
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 127 * UI)
    assert result.height_v == pytest.approx(0.13, abs=1e-9)
    assert result.bits == 127


def test_eye_height_weak_low():
    bits = lanemeas.prbs7(127)
    levels, edges = nrz(bits, high=0.12, low=-0.08)
    weak = int(np.flatnonzero(bits == 0)[10])
    levels[weak] = VREF - 0.03
    t, v = waveform(levels, edges)
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 127 * UI)
    assert result.height_v == pytest.approx(0.15, abs=1e-9)


def test_eye_height_clean():
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits, high=0.12, low=-0.08))
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 127 * UI)
    assert result.height_v == pytest.approx(0.20, abs=1e-9)


def test_eye_flat_input():
    t = np.arange(0, 40 * UI, STEP)
    v = np.full_like(t, VREF + 0.1)
    with pytest.raises(MeasureError, match="no crossings"):
        lanemeas.eye(t, v, VREF, UI, 0.0, 39 * UI)


def test_eye_too_few_crossings():
    bits = np.tile([1, 0], 5)
    t, v = waveform(*nrz(bits))
    with pytest.raises(MeasureError, match="at least 16"):
        lanemeas.eye(t, v, VREF, UI, 0.0, 10 * UI)
    result = lanemeas.eye(t, v, VREF, UI, 0.0, 10 * UI, min_crossings=9)
    assert result.crossings == 9


# ----------------------------------------------------------------------------
# check_transitions
# ----------------------------------------------------------------------------

def test_transitions_clean():
    bits = lanemeas.prbs7(127)
    offsets = np.random.default_rng(3).uniform(-5 * PS, 5 * PS, size=126)
    t, v = waveform(*nrz(bits, offsets=offsets))
    assert lanemeas.check_transitions(bits, t, v, VREF, UI / 2, UI) == 0


def test_transitions_inverted_polarity():
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits, high=-0.1, low=0.1))
    changes = int(np.count_nonzero(bits[1:] != bits[:-1]))
    assert lanemeas.check_transitions(bits, t, v, VREF, UI / 2, UI) == changes


def test_transitions_missed_edge():
    """A pulse that never reaches the reference misses two transitions."""
    bits = lanemeas.prbs7(127)
    levels, edges = nrz(bits)
    single = [k for k in range(1, 126) if bits[k] and not bits[k - 1] and not bits[k + 1]]
    levels[single[0]] = VREF - 0.02
    t, v = waveform(levels, edges)
    assert lanemeas.check_transitions(bits, t, v, VREF, UI / 2, UI) == 2


def test_transitions_double_crossing():
    """A ringing edge that crosses three times is a miss."""
    bits = lanemeas.prbs7(127)
    t, v = waveform(*nrz(bits))
    rising = int(np.flatnonzero((bits[1:] == 1) & (bits[:-1] == 0))[5])
    boundary = (rising + 1) * UI
    ring = (t > boundary + 6 * PS) & (t < boundary + 10 * PS)
    v = v.copy()
    v[ring] = VREF - 0.05
    assert lanemeas.check_transitions(bits, t, v, VREF, UI / 2, UI) == 1


def test_transitions_no_change():
    t = np.arange(0, 10 * UI, STEP)
    v = np.full_like(t, VREF + 0.1)
    with pytest.raises(MeasureError, match="no transition"):
        lanemeas.check_transitions([1] * 8, t, v, VREF, UI / 2, UI)


# ----------------------------------------------------------------------------
# sampling_phase
# ----------------------------------------------------------------------------

def half_rate_clock(t, rise, fall, swing=0.2, mid=0.45):
    """A clock pair of period 2 UI rising through its mid level at rise and
    falling at fall (both modulo 2 UI), with RAMP edges."""
    period = 2 * UI
    corners_t, corners_v = [], []
    for cycle in range(-1, int(t[-1] / period) + 2):
        base = cycle * period
        corners_t += [base + rise - RAMP / 2, base + rise + RAMP / 2,
                      base + fall - RAMP / 2, base + fall + RAMP / 2]
        corners_v += [-1.0, 1.0, 1.0, -1.0]
    difference = swing * np.interp(t, corners_t, corners_v)
    return mid + difference / 2, mid - difference / 2


def phase_bench(clock_rise, clock_fall, data_phase, bits=200, offsets=None):
    sent = lanemeas.prbs7(bits)
    levels, edges = nrz(sent, offsets=offsets)
    t, data = waveform(levels, edges + data_phase)
    plus, minus = half_rate_clock(t, clock_rise, clock_fall)
    return t, plus, minus, data


@pytest.mark.parametrize("rise, fall, data_phase, expected",
                         [(10 * PS, 60 * PS, 3 * PS, 7 * PS),
                          (60 * PS, 10 * PS, 3 * PS, 17 * PS),
                          (25 * PS, 78 * PS, 12 * PS, 13 * PS)])
def test_sampling_phase_known_answer(rise, fall, data_phase, expected):
    # the falling edges sit at another phase, so taking them would be caught
    t, plus, minus, data = phase_bench(rise, fall, data_phase)
    phase = lanemeas.sampling_phase(t, plus, minus, data, VREF, UI, 4 * UI, 190 * UI)
    assert phase == pytest.approx(expected, abs=0.05 * PS)


def test_sampling_phase_swapped_pins_take_the_other_edge():
    t, plus, minus, data = phase_bench(10 * PS, 60 * PS, 3 * PS)
    phase = lanemeas.sampling_phase(t, minus, plus, data, VREF, UI, 4 * UI, 190 * UI)
    assert phase == pytest.approx(17 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("rise, data_phase, expected",
                         [(1 * PS, 39 * PS, 2 * PS), (39 * PS, 1 * PS, 38 * PS),
                          (20.5 * PS, 20 * PS, 0.5 * PS), (20 * PS, 20.5 * PS, 39.5 * PS)])
def test_sampling_phase_near_the_fold(rise, data_phase, expected):
    t, plus, minus, data = phase_bench(rise, rise + 40 * PS, data_phase)
    phase = lanemeas.sampling_phase(t, plus, minus, data, VREF, UI, 4 * UI, 190 * UI)
    assert 0.0 <= phase < UI
    assert phase == pytest.approx(expected, abs=0.05 * PS)


def test_sampling_phase_data_spread_across_the_fold():
    # crossings at -2 ps and +2 ps of the UI boundary average to the boundary
    offsets = np.where(np.arange(199) % 2, 2 * PS, -2 * PS)
    t, plus, minus, data = phase_bench(9 * PS, 49 * PS, 0.0, offsets=offsets)
    phase = lanemeas.sampling_phase(t, plus, minus, data, VREF, UI, 4 * UI, 190 * UI)
    assert phase == pytest.approx(9 * PS, abs=0.1 * PS)


def test_sampling_phase_dead_clock():
    t, plus, minus, data = phase_bench(10 * PS, 50 * PS, 3 * PS)
    with pytest.raises(MeasureError, match="sampling clock"):
        lanemeas.sampling_phase(t, plus, plus, data, VREF, UI, 4 * UI, 190 * UI)


def test_sampling_phase_flat_data():
    t, plus, minus, _ = phase_bench(10 * PS, 50 * PS, 3 * PS)
    with pytest.raises(MeasureError, match="data"):
        lanemeas.sampling_phase(t, plus, minus, np.full_like(t, VREF + 0.1), VREF, UI,
                                4 * UI, 190 * UI)


def test_sampling_phase_data_without_a_common_phase():
    # a tone 1.37 UI long crosses at every phase of the UI
    t, plus, minus, _ = phase_bench(10 * PS, 50 * PS, 0.0)
    data = VREF + 0.1 * np.sin(2 * np.pi * t / (1.37 * UI))
    with pytest.raises(MeasureError, match="whole period"):
        lanemeas.sampling_phase(t, plus, minus, data, VREF, UI, 4 * UI, 190 * UI)


def test_sampling_phase_window_outside_the_waveform():
    t, plus, minus, data = phase_bench(10 * PS, 50 * PS, 3 * PS)
    with pytest.raises(MeasureError, match="not covered"):
        lanemeas.sampling_phase(t, plus, minus, data, VREF, UI, 4 * UI, 400 * UI)


# ----------------------------------------------------------------------------
# energy_per_bit
# ----------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.linspace(0.0, 50e-9, 5001)
    current = np.full_like(t, 1e-3)
    energy = lanemeas.energy_per_bit(t, current, 0.7, 5e-9, 45e-9, 1000)
    assert energy == pytest.approx(2.8e-14, rel=1e-9, abs=0)


def test_energy_sign():
    t = np.linspace(0.0, 50e-9, 5001)
    current = np.full_like(t, -1e-3)
    energy = lanemeas.energy_per_bit(t, current, 0.7, 5e-9, 45e-9, 1000)
    assert energy == pytest.approx(-2.8e-14, rel=1e-9, abs=0)


def test_energy_ramp_window_between_samples():
    """Current 1 mA per ns, window edges off the time grid."""
    t = np.linspace(0.0, 50e-9, 501)
    current = 1e-3 * t / 1e-9
    energy = lanemeas.energy_per_bit(t, current, 0.7, 10.03e-9, 30.07e-9, 100)
    charge = 1e-3 / 1e-9 * (30.07e-9 ** 2 - 10.03e-9 ** 2) / 2
    assert energy == pytest.approx(charge * 0.7 / 100, rel=1e-9, abs=0)


def test_energy_bad_window_and_count():
    t = np.linspace(0.0, 50e-9, 501)
    current = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError, match="not covered"):
        lanemeas.energy_per_bit(t, current, 0.7, 10e-9, 60e-9, 100)
    with pytest.raises(MeasureError):
        lanemeas.energy_per_bit(t, current, 0.7, 10e-9, 40e-9, 0)
    with pytest.raises(MeasureError):
        lanemeas.energy_per_bit(t, current, 0.7, 40e-9, 10e-9, 100)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

def test_worst_both_orders():
    first = {"corner": "a", "eye_width_ui": 0.6}
    second = {"corner": "b", "eye_width_ui": 0.5}
    for records in ([first, second], [second, first]):
        assert lanemeas.worst(records, "eye_width_ui")["corner"] == "b"
        assert lanemeas.worst(records, "eye_width_ui",
                              lower_is_worse=False)["corner"] == "a"


def test_worst_callable_key():
    records = [("slow", 0.7), ("fast", 0.9)]
    for order in (records, records[::-1]):
        assert lanemeas.worst(order, lambda record: record[1],
                              lower_is_worse=False)[0] == "fast"


def test_worst_bad_records():
    with pytest.raises(MeasureError):
        lanemeas.worst([], "eye_width_ui")
    with pytest.raises(MeasureError):
        lanemeas.worst([{"eye_width_ui": 0.6}, {"eye_height_mv": 120}], "eye_width_ui")
    with pytest.raises(MeasureError):
        lanemeas.worst([{"eye_width_ui": float("nan")}], "eye_width_ui")


# ----------------------------------------------------------------------------
# Whole chain
# ----------------------------------------------------------------------------

def test_file_to_errors_and_eye(tmp_path):
    sent = lanemeas.prbs7(254)
    shift = 11 * PS
    offsets = np.random.default_rng(5).uniform(-4 * PS, 4 * PS, size=256)
    line = np.concatenate([[1, 0, 1], sent])
    levels, edges = nrz(line, offsets=offsets)
    t, v = waveform(levels, edges + shift)
    path = write_wrdata(tmp_path / "lane.txt", ["time", "v(xrx.in)"], [t, v])
    data = lanemeas.read_wrdata(path, ["v(xrx.in)"])
    t, v = data["time"], data["v(xrx.in)"]

    received = lanemeas.sample_bits(t, v, VREF, shift + UI / 2, UI, 257)
    assert lanemeas.compare_bits(sent, received, 8) == (0, 254, 3)

    start = 3 * UI + shift
    changed = np.flatnonzero(line[3:] != line[2:-1]) + 2
    spread = offsets[changed].max() - offsets[changed].min()
    result = lanemeas.eye(t, v, VREF, UI, start, 256 * UI)
    assert result.width_s == pytest.approx(UI - spread, abs=0.1 * PS)
    assert lanemeas.check_transitions(sent, t, v, VREF, start + UI / 2, UI) == 0
