# ----------------------------------------------------------------------------
# drivercal.py  SST driver impedance code at the corner
# ----------------------------------------------------------------------------
"""The bench's stand-in for the driver's power-up calibration. One operating
point holds a copy of sstdrv at every code, each pulling its pad low through
the channel into rxterm, and another copy at every code pulling high into the
termination's value to ground. The code whose receive low level lies nearest
VDD/2 is the driver's code."""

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


def code_nets(code, high, low):
    """The nets that hold cal0 to cal3 at the code."""
    return [high if bit else low for bit in code_bits(code)]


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
            "high_far_v": far_high}


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def pick_code(levels, vdd):
    """The code whose receive low level lies nearest VDD/2, the lower code on a
    tie. levels holds one dict with code and low_v for every code, in any
    order. The low level must fall as the code rises, since each code adds
    pull-down fins; anything else is a miswired code or a garbled run."""
    if not isinstance(vdd, (int, float)) or not vdd > 0:
        raise CalibrationError(f"supply {vdd!r} is not positive")
    by_code = {}
    for level in levels:
        code, low = level.get("code"), level.get("low_v")
        code_bits(code)
        if code in by_code:
            raise CalibrationError(f"code {code} appears twice")
        if not isinstance(low, (int, float)) or not 0 < low < vdd:
            raise CalibrationError(f"code {code}: low level {low!r} V is not within the supply")
        by_code[code] = low
    if sorted(by_code) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(by_code))
        raise CalibrationError(f"codes {missing} have no low level")
    ordered = [by_code[code] for code in range(CODES)]
    for code in range(1, CODES):
        if not ordered[code] < ordered[code - 1]:
            raise CalibrationError(f"the low level does not fall from code {code - 1} "
                                   f"({ordered[code - 1]:.4f} V) to {code} "
                                   f"({ordered[code]:.4f} V)")
    target = vdd / 2
    return min(range(CODES), key=lambda code: (abs(ordered[code] - target), code))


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
    code = pick_code(levels, supply)
    result = dict(levels[code])
    result.update({"vdd": supply, "codes": levels, "cpu_s": cpu})
    return result
