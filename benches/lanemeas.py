# ----------------------------------------------------------------------------
# lanemeas.py  Bit comparison, eye and energy measurements
# ----------------------------------------------------------------------------

import math
import os
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Names are matched case-insensitively. The result is keyed by the names as
    requested, plus "time".
    """
    if isinstance(names, str):
        raise MeasureError("names must be a list of vector names, not one string")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a file without one was cut
    # while it was written and its last row cannot be trusted.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row has no line end (truncated file)")

    lines = text.rstrip("\n").split("\n")

    # header
    header = [token.lower() for token in lines[0].split()]
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector name in header")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: vector '{name}' not in header {header}")
        columns[name] = header.index(key)

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, "
                               f"header has {len(header)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in '{line.strip()}'")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}:{row}: NaN or infinite value")
    if not np.all(np.diff(data[:, 0]) > 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")

    result = {"time": data[:, 0].copy()}
    for name, index in columns.items():
        result[name] = data[:, index].copy()
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    return t, v


def _difference(t, v, vref):
    t, v = _waveform(t, v)
    reference = np.asarray(vref, dtype=float)
    if reference.ndim == 0:
        reference = np.full_like(v, float(reference))
    elif reference.shape != v.shape:
        raise MeasureError("reference must be a scalar or match the waveform")
    if not np.all(np.isfinite(reference)):
        raise MeasureError("reference holds NaN or infinite values")
    return t, v - reference


def _window(t, t_start, t_end):
    if not t_end > t_start:
        raise MeasureError(f"empty window [{t_start}, {t_end}]")
    if t_start < t[0] or t_end > t[-1]:
        raise MeasureError(f"window [{t_start:.6e}, {t_end:.6e}] s is not covered "
                           f"by the waveform [{t[0]:.6e}, {t[-1]:.6e}] s")


def _positive(value, what):
    if not (isinstance(value, (int, float, np.integer, np.floating))
            and math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} must be a positive number, got {value!r}")


def _bits(values, what):
    bits = np.asarray(values)
    if bits.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what} holds values other than 0 and 1")
    return bits.astype(np.int8)


# ----------------------------------------------------------------------------
# Bits
# ----------------------------------------------------------------------------

def prbs7(n, seed=0x7F):
    """PRBS7 bits, 0 or 1, as an int8 array of length n."""
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise MeasureError(f"bit count must be a non-negative integer, got {n!r}")
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= 0x7F:
        raise MeasureError(f"seed must be a non-zero 7-bit value, got {seed!r}")

    # x^7 + x^6 + 1 Fibonacci LFSR: out = s[6] ^ s[5], shifted in at s[0].
    state = int(seed)
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def sample_bits(t, v, vref, t0, ui, nbits):
    """Decide bits by the sign of v - vref at t0 + k*ui, k = 0 .. nbits-1."""
    t, difference = _difference(t, v, vref)
    _positive(ui, "ui")
    if not isinstance(nbits, (int, np.integer)) or nbits < 1:
        raise MeasureError(f"nbits must be a positive integer, got {nbits!r}")
    times = t0 + ui * np.arange(nbits)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"sampling times [{times[0]:.6e}, {times[-1]:.6e}] s "
                           f"run outside the waveform")
    return (np.interp(times, t, difference) > 0).astype(np.int8)


def compare_bits(sent, received, max_latency):
    """Align received to sent and count errors.

    Returns (errors, bits_compared, latency), where received[latency + k]
    is compared with sent[k] over the whole overlap.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise MeasureError(f"max_latency must be a non-negative integer, "
                           f"got {max_latency!r}")

    # Every shift is scored on the same number of bits, so that a longer
    # latency is not favoured by a shorter overlap.
    scored = min(len(received) - max_latency, len(sent))
    if scored < 1:
        raise MeasureError(f"no overlap: {len(sent)} sent, {len(received)} "
                           f"received, latency up to {max_latency}")
    scores = [int(np.count_nonzero(received[shift:shift + scored] != sent[:scored]))
              for shift in range(max_latency + 1)]
    latency = int(np.argmin(scores))

    # full overlap at that latency
    compared = min(len(received) - latency, len(sent))
    errors = int(np.count_nonzero(received[latency:latency + compared]
                                  != sent[:compared]))
    return errors, compared, latency


# ----------------------------------------------------------------------------
# Crossings and eye
# ----------------------------------------------------------------------------

def crossings(t, v, vref, t_start, t_end):
    """Crossings of vref in [t_start, t_end).

    Returns (times, directions), with +1 for rising and -1 for falling.
    A sample exactly at vref counts as low.
    """
    t, difference = _difference(t, v, vref)
    _window(t, t_start, t_end)

    high = difference > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    before, after = difference[edges], difference[edges + 1]
    times = t[edges] - before * (t[edges + 1] - t[edges]) / (after - before)
    directions = np.where(high[edges + 1], 1, -1).astype(np.int8)

    inside = (times >= t_start) & (times < t_end)
    return times[inside], directions[inside]


@dataclass
class Eye:
    width_s:   float
    width_ui:  float
    height_v:  float
    centre_s:  float   # eye centre phase, 0 <= centre_s < ui
    crossings: int
    bits:      int


def eye(t, v, vref, ui, t_start, t_end, min_crossings=16):
    """Eye width and height of v against vref over [t_start, t_end).

    Highs and lows at the eye centre are told apart by their own sign, so the
    height is never negative. A bit on the wrong side is an error, which
    compare_bits counts.
    """
    t, difference = _difference(t, v, vref)
    _positive(ui, "ui")
    _window(t, t_start, t_end)
    times, _ = crossings(t, difference, 0.0, t_start, t_end)
    if times.size == 0:
        raise MeasureError("no crossings of the reference in the window")
    if times.size < min_crossings:
        raise MeasureError(f"{times.size} crossings in the window, "
                           f"at least {min_crossings} needed")

    # Crossing spread on the circle. The smallest arc that holds every phase
    # is the UI less the widest empty gap, so a spread that straddles the
    # fold at 0 and UI is measured whole.
    phases = np.sort(np.mod(times, ui))
    gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    centre = float(np.mod(phases[widest] + width / 2, ui))

    # levels at the eye centre
    first = t_start + np.mod(centre - t_start, ui)
    centres = np.arange(first, t_end, ui)
    centres = centres[centres < t_end]
    if centres.size == 0:
        raise MeasureError("no bit centre in the window")
    samples = np.interp(centres, t, difference)
    highs, lows = samples[samples > 0], samples[samples <= 0]
    if highs.size == 0 or lows.size == 0:
        raise MeasureError("bit centres are all on one side of the reference")
    height = float(highs.min() - lows.max())

    return Eye(width_s=width, width_ui=width / ui, height_v=height,
               centre_s=centre, crossings=int(times.size), bits=int(centres.size))


MIN_PHASE_EVENTS = 4
MIN_PHASE_COHERENCE = 0.5   # mean resultant length of a spread of 0.6 UI


def circular_phase(times, period, what):
    """Circular mean of event times modulo period, within [0, period).

    Events spread evenly over the period have no mean phase, so a mean
    resultant length below MIN_PHASE_COHERENCE fails."""
    times = np.asarray(times, dtype=float)
    if times.size < MIN_PHASE_EVENTS:
        raise MeasureError(f"{what}: {times.size} crossings, at least "
                           f"{MIN_PHASE_EVENTS} needed")
    angles = 2 * np.pi * np.mod(times, period) / period
    resultant = np.mean(np.exp(1j * angles))
    if abs(resultant) < MIN_PHASE_COHERENCE:
        raise MeasureError(f"{what}: crossings spread over the whole period "
                           f"(mean resultant length {abs(resultant):.2f})")
    phase = float(np.mod(np.angle(resultant), 2 * np.pi) / (2 * np.pi) * period)
    return phase if phase < period else 0.0


def sampling_phase(t, clock_p, clock_n, data, vref, ui, t_start, t_end):
    """Phase of the sampling clock after the data crossings, within [0, ui).

    The clock's rising crossings (clock_p - clock_n through 0) and every
    crossing of data through vref are each reduced to their circular mean
    phase modulo ui, and the result is the clock's phase less the data's."""
    t, clock = _difference(t, clock_p, clock_n)
    _positive(ui, "ui")
    _window(t, t_start, t_end)
    times, directions = crossings(t, clock, 0.0, t_start, t_end)
    clock_phase = circular_phase(times[directions > 0], ui, "sampling clock")
    times, _ = crossings(t, data, vref, t_start, t_end)
    data_phase = circular_phase(times, ui, "data")
    phase = float(np.mod(clock_phase - data_phase, ui))
    return phase if phase < ui else 0.0


def check_transitions(sent_bits_aligned, t, v, vref, t0, ui):
    """Count transitions of the sent bits that v did not cross cleanly.

    Bit k is centred at t0 + k*ui. A transition from bit k to bit k+1 must
    show exactly one crossing of its own direction in [t0 + k*ui,
    t0 + (k+1)*ui). Returns the number of transitions that do not.
    """
    bits = _bits(sent_bits_aligned, "sent bits")
    t, difference = _difference(t, v, vref)
    _positive(ui, "ui")
    if bits.size < 2:
        raise MeasureError("fewer than two sent bits")
    last = t0 + (bits.size - 1) * ui
    if t0 < t[0] or last > t[-1]:
        raise MeasureError(f"bits [{t0:.6e}, {last:.6e}] s run outside the waveform")
    transitions = np.flatnonzero(bits[1:] != bits[:-1])
    if transitions.size == 0:
        raise MeasureError("sent bits hold no transition to check")

    times, directions = crossings(t, difference, 0.0, t0, last)
    slots = np.floor((times - t0) / ui).astype(int)

    missed = 0
    for k in transitions:
        expected = 1 if bits[k + 1] else -1
        found = np.count_nonzero((slots == k) & (directions == expected))
        if found != 1:
            missed += 1
    return missed


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def energy_per_bit(t, i_supply, vdd, t_start, t_end, nbits):
    """Average energy per bit in joules over [t_start, t_end].

    i_supply is positive when drawn from the supply. ngspice gives the current
    of a supply source as negative when it delivers power, so pass -i(vdd).
    """
    t, current = _waveform(t, i_supply)
    _positive(vdd, "vdd")
    _window(t, t_start, t_end)
    if not isinstance(nbits, (int, np.integer)) or nbits < 1:
        raise MeasureError(f"nbits must be a positive integer, got {nbits!r}")

    inside = (t > t_start) & (t < t_end)
    times = np.concatenate([[t_start], t[inside], [t_end]])
    values = np.interp(times, t, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    return charge * vdd / nbits


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

def worst(values, key, lower_is_worse=True):
    """The worst record of values by key, the first one on a tie.

    key is a callable or an item name of each record.
    """
    records = list(values)
    if not records:
        raise MeasureError("no records to pick the worst from")
    scores = []
    for record in records:
        try:
            score = key(record) if callable(key) else record[key]
        except (KeyError, IndexError, TypeError) as error:
            raise MeasureError(f"record {record!r} has no value for {key!r}") from error
        try:
            score = float(score)
        except (TypeError, ValueError):
            raise MeasureError(f"record {record!r} has a non-numeric value {score!r}")
        if not math.isfinite(score):
            raise MeasureError(f"record {record!r} has a non-finite value")
        scores.append(score)
    pick = int(np.argmin(scores)) if lower_is_worse else int(np.argmax(scores))
    return records[pick]
