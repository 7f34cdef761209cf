# ----------------------------------------------------------------------------
# drivercal.py  SST driver impedance code at the corner
# ----------------------------------------------------------------------------
"""The bench's stand-in for the driver's power-up calibration. One deck holds
a copy of sstdrv pulling its pad low through the channel into rxterm and a
copy pulling high into the termination's value to ground, and runs one
operating point a code. The code whose receive low level lies nearest VDD/2
is the driver's code, unless it would take the pull-down and channel below
the line's impedance."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CODE_BITS       = 4
CODES           = 1 << CODE_BITS
TERMINATION     = 50.0        # rxterm's value before res_scale
LINE_OHM        = 50.0        # the channel's impedance, which the source should not undercut
QUIET_OHM       = 50.0        # the channel's neighbours held high at both ends
MARKER          = "driver calibration done"


class CalibrationError(Exception):
    """The calibration cannot give a code."""


# ----------------------------------------------------------------------------
# Code lines
# ----------------------------------------------------------------------------

def code_bits(code):
    """cal0 first; each bit 1 or 0."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise CalibrationError(f"driver code {code!r} is not a {CODE_BITS}-bit code")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def code_sources(code, prefix, level):
    """Ideal-level sources on nets {prefix}0 to {prefix}3 at the code, as the
    lane holds its static lines; level is the high level's expression."""
    return [f"V{prefix}{bit} {prefix}{bit} 0 " + (f"{{{level}}}" if value else "0")
            for bit, value in enumerate(code_bits(code))]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlists, vdd):
    """netlists hold sstdrv and rxterm; vdd is the header's supply in volts."""
    lines = ["cerd2d driver calibration, every code against the channel and termination",
             f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {ROOT / 'channel' / 'chan6mm.sp'}", "Vdd vdd 0 {vdd}"]
    lines += [f"Vcal{bit} cal{bit} 0 0" for bit in range(CODE_BITS)]
    cal = " ".join(f"cal{bit}" for bit in range(CODE_BITS))

    # pull-down: pad low through the channel into rxterm
    lines += [f"Xlow vdd 0 0 dlow {cal} sstdrv",
              "Vmlow dlow tlow 0",
              "Xchlow qna tlow qnb qfa rlow qfb chan6mm",
              "Xtermlow vdd 0 rlow rxterm"]
    lines += [f"Rq{node} {node} vdd {QUIET_OHM}" for node in ("qna", "qnb", "qfa", "qfb")]

    # pull-up: pad high into the termination's value to ground
    lines += [f"Xhigh vdd 0 vdd dhigh {cal} sstdrv",
              "Vmhigh dhigh thigh 0",
              "Xchhigh pna thigh pnb pfa rhigh pfb chan6mm",
              f"Rtermhigh rhigh 0 {{{TERMINATION}*res_scale}}"]
    lines += [f"Rp{node} {node} 0 {QUIET_OHM}" for node in ("pna", "pnb", "pfa", "pfb")]

    # one operating point a code; each value is echoed under its code's name
    lines += [".control", "option numdgt=7"]
    probes = ("v(dlow)", "v(rlow)", "i(vmlow)", "v(dhigh)", "v(rhigh)", "i(vmhigh)")
    for code in range(CODES):
        lines += [f"alter vcal{bit} {vdd * value:.6f}"
                  for bit, value in enumerate(code_bits(code))]
        lines.append("op")
        for probe in probes:
            name = probe.replace(")", f"{code})")
            lines += [f"let value = {probe}", f'echo "{name} = $&value"']
    lines += ["let value = v(vdd)", 'echo "v(vdd) = $&value"',
              f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_levels(text):
    """Every code's pad and far-end voltages and leg currents from the log,
    and the supply. A missing, repeated or unreadable value fails."""
    found = {}
    for name, value in re.findall(r"^\s*([vi]\([\w.]+\))\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name in found:
            raise CalibrationError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise CalibrationError(f"{name} = {value} is not a number") from error
        if not math.isfinite(number):
            raise CalibrationError(f"{name} = {value} is not finite")
        found[name] = number
    if "v(vdd)" not in found:
        raise CalibrationError("the log holds no supply level")
    vdd = found["v(vdd)"]
    levels = []
    for code in range(CODES):
        names = [f"v(dlow{code})", f"v(rlow{code})", f"i(vmlow{code})",
                 f"v(dhigh{code})", f"v(rhigh{code})", f"i(vmhigh{code})"]
        missing = [name for name in names if name not in found]
        if missing:
            raise CalibrationError(f"the log lacks {', '.join(missing)}")
        values = [found[name] for name in names]
        levels.append(leg_figures(code, vdd, *values))
    return vdd, levels


def leg_figures(code, vdd, pad_low, far_low, current_low, pad_high, far_high, current_high):
    """Impedances of one code. The meters carry current from the driver into
    the line, so the pull-down's current is negative."""
    sink = -current_low
    if not sink > 0 or not current_high > 0:
        raise CalibrationError(f"code {code}: leg currents {current_low:.4e} A and "
                               f"{current_high:.4e} A have the wrong sign")
    return {"code": code,
            "low_v": far_low,
            "pulldown_ohm": pad_low / sink,
            "pullup_ohm": (vdd - pad_high) / current_high,
            "channel_ohm": (far_low - pad_low) / sink,
            "source_ohm": far_low / sink,
            "high_far_v": far_high}


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def pick_code(levels, vdd):
    """The weaker of candidate_codes()."""
    return min(candidate_codes(levels, vdd))


def candidate_codes(levels, vdd):
    """Two codes: the one whose receive low level lies nearest
    VDD/2 and the one whose pull-down with the channel lies nearest the line's
    impedance, the lower code on a tie. Where the termination is below 50 ohm
    (fast corners) a low level at VDD/2 would need a source below the line's
    impedance, so the line's impedance bounds the code there.

    levels holds one dict with code, low_v and source_ohm for every code, in
    any order. Both must fall as the code rises, since each code adds
    pull-down fins; anything else is a miswired code or a garbled run."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
        raise CalibrationError(f"supply {vdd!r} is not positive")
    lows, sources = {}, {}
    for level in levels:
        code, low, source = level.get("code"), level.get("low_v"), level.get("source_ohm")
        code_bits(code)
        if code in lows:
            raise CalibrationError(f"code {code} appears twice")
        if isinstance(low, bool) or not isinstance(low, (int, float)) or not 0 < low < vdd:
            raise CalibrationError(f"code {code}: low level {low!r} V is not within the supply")
        if (isinstance(source, bool) or not isinstance(source, (int, float))
                or not 0 < source < math.inf):
            raise CalibrationError(f"code {code}: source resistance {source!r} ohm is not "
                                   f"positive")
        lows[code], sources[code] = low, source
    if sorted(lows) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(lows))
        raise CalibrationError(f"codes {missing} have no low level")
    for code in range(1, CODES):
        if not lows[code] < lows[code - 1]:
            raise CalibrationError(f"the low level does not fall from code {code - 1} "
                                   f"({lows[code - 1]:.4f} V) to {code} ({lows[code]:.4f} V)")
        if not sources[code] < sources[code - 1]:
            raise CalibrationError(f"the source resistance does not fall from code "
                                   f"{code - 1} to {code}")
    half = min(range(CODES), key=lambda code: (abs(lows[code] - vdd / 2), code))
    line = min(range(CODES), key=lambda code: (abs(sources[code] - LINE_OHM), code))
    return half, line


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def calibrate(header, netlists, vdd, workdir):
    """Run the operating point in workdir and return the chosen code's figures,
    with every code's figures under 'codes' and the CPU seconds."""
    text, cpu = spicerun.run_text(Path(workdir), "drivercal", deck(header, netlists, vdd), MARKER,
                                  CalibrationError)
    supply, levels = read_levels(text)
    if abs(supply - vdd) > 1e-3:
        raise CalibrationError(f"the deck's supply is {supply:.4f} V, the code lines "
                               f"were set for {vdd:.4f} V")
    half, line = candidate_codes(levels, supply)
    result = dict(levels[min(half, line)])
    result.update({"vdd": supply, "half_code": half, "line_code": line, "codes": levels,
                   "cpu_s": cpu})
    return result
