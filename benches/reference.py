# ----------------------------------------------------------------------------
# reference.py  Samplers' mid-swing reference as the bench drives it
# ----------------------------------------------------------------------------
"""The receive die holds one reference generator for its 18 lanes, two
samplers a lane. Its output impedance and the lanes' decoupling are shared,
so a bench with fewer samplers gets its share of the network: the resistance
times 36 / samplers and the capacitance times samplers / 36. With every
sampler kicking back on the same clock edge, the worst case, each sampler
then sees the same reference ripple as on the whole die."""

import math
import numbers

import numpy as np

SHARED_OHM  = 20.0       # generator output impedance
SHARED_F    = 90e-12     # decoupling, 5 pF a lane at the lanes' taps
SAMPLERS    = 36         # two samplers a lane, 18 lanes


class ReferenceError(Exception):
    """The reference cannot be set up as asked."""


def mid_swing(high, low):
    """The decision level halfway between the settled receive levels."""
    for value, what in ((high, "high level"), (low, "low level")):
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ReferenceError(f"{what} {value!r} is not a number")
    if not high > low:
        raise ReferenceError(f"high level {high:.4f} V is not above low level {low:.4f} V")
    return 0.5 * (high + low)


def share(samplers):
    """Resistance and capacitance of the share that samplers see."""
    if isinstance(samplers, bool) or not isinstance(samplers, int) or not 0 < samplers <= SAMPLERS:
        raise ReferenceError(f"{samplers!r} samplers: the reference serves 1 to {SAMPLERS}")
    return SHARED_OHM * SAMPLERS / samplers, SHARED_F * samplers / SAMPLERS


def lines(value, samplers, node="vref"):
    """SPICE lines of the reference at value volts into node."""
    if not isinstance(value, numbers.Real) or not 0 < value < 1.5:
        raise ReferenceError(f"reference value {value!r} V is out of range")
    resistance, capacitance = share(samplers)
    return [f"Vref {node}_src 0 {value:.5f}",
            f"Rref {node}_src {node} {resistance:.4g}",
            f"Cref {node} 0 {capacitance:.4g}"]


def kickback(time, voltage, value, t_from, t_to):
    """Largest move of the reference from its value within [t_from, t_to]."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise ReferenceError("reference waveform and time differ in length or are empty")
    window = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(window) < 2:
        raise ReferenceError(f"no reference samples within [{t_from:.4e}, {t_to:.4e}] s")
    moves = voltage[window] - value
    if not np.all(np.isfinite(moves)):
        raise ReferenceError("the reference waveform holds non-finite values")
    return float(np.max(np.abs(moves)))
