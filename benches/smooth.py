# ----------------------------------------------------------------------------
# smooth.py  Bench sources with smooth edges and no breakpoints
# ----------------------------------------------------------------------------
"""A bench level that moves through tanh edges, written as an ngspice
B source of time.

A PWL source makes ngspice stop at both corners of every edge, which set
about a quarter of a lane transient's time points. A B source of time sets
no breakpoint, and the step control follows its edges like any other
waveform. Each edge is 0.5 (1 + tanh((t - mid) / tau)) times its step.

Two edges stand in for a linear ramp of length edge: one with the same
midpoint and 10-90 % time (bench inputs behind kit inverters, which reshape
the edge anyway) and one with the same midpoint and peak slope (the
aggressors, whose far-end crosstalk follows their slope)."""

import math

import numpy as np

TANH_1090 = 2.0 * math.atanh(0.8)     # 10-90 % time of a tanh edge, in tau
TERMS_A_LINE = 4


class SourceError(Exception):
    """A level list that no source can carry."""


def tau_same_1090(edge):
    """tau of the tanh edge whose 10-90 % time is that of a linear ramp of length edge."""
    if not edge > 0:
        raise SourceError(f"edge {edge!r} is not positive")
    return 0.8 * edge / TANH_1090


def tau_same_slope(edge):
    """tau of the tanh edge whose peak slope is that of a linear ramp of length edge."""
    if not edge > 0:
        raise SourceError(f"edge {edge!r} is not positive")
    return edge / 2.0


def steps(levels, times, start, edge):
    """(midpoint, step) of every change: the level moves to levels[k] by a
    ramp that would start at times[k] and last edge."""
    if len(levels) != len(times):
        raise SourceError(f"{len(levels)} levels for {len(times)} times")
    if any(b < a for a, b in zip(times, times[1:])):
        raise SourceError("edge times must not fall")
    result = []
    level = start
    for time, target in zip(times, levels):
        if not (math.isfinite(time) and math.isfinite(target)):
            raise SourceError(f"level {target!r} at {time!r} is not finite")
        if target != level:
            result.append((time + edge / 2, target - level))
            level = target
    return result


def value(t, start, changes, tau):
    """The source's level at the times t (numpy), for tests and checks."""
    t = np.asarray(t, dtype=float)
    level = np.full_like(t, float(start))
    for middle, step in changes:
        level += step * 0.5 * (1.0 + np.tanh((t - middle) / tau))
    return level


def source(name, plus, minus, start, changes, tau):
    """B source lines of the level between plus and minus; the times are in
    seconds and the result in volts."""
    if not tau > 0:
        raise SourceError(f"tau {tau!r} is not positive")
    terms = [f"{step / 2:.6g}*(1+tanh((time-{middle:.6e})*{1 / tau:.6e}))"
             for middle, step in changes]
    lines = [f"B{name} {plus} {minus} V={start:.6g}"]
    for first in range(0, len(terms), TERMS_A_LINE):
        lines.append("+ +" + "+".join(terms[first:first + TERMS_A_LINE]))
    return lines
