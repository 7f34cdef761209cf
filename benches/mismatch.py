# ----------------------------------------------------------------------------
# mismatch.py  Seeded threshold mismatch on FinFET instances
# ----------------------------------------------------------------------------
"""Adds delvtrand to every BSIM-CMG instance of a netlist.

Each instance gets a threshold offset drawn from a normal distribution with
sigma vt_sigma_1fin / sqrt(nfin), from a generator seeded by the caller, so a
seed always gives the same offsets for the same netlist. The instance order of
the netlist sets which device gets which draw.

A cell drawn from repeated units holds one subcircuit a unit, which all its
instances share, so every instance of a unit first gets its own renamed copy
(unit__parent__instance) and draws its own offsets.

Note that in the kit's BSIM-CMG a positive delvtrand on an nmos_slvt device
raised its drain current in a trial here (0.03 V on a 2-fin device at
VGS = 0.35 V: 24.3 uA to 30.5 uA). The draws are symmetric, so the sign
convention does not change a sigma."""

import math
import re

import numpy as np

INSTANCE = re.compile(r"^(N\S*\s.*?\bnfin\s*=\s*([0-9.eE+-]+))(.*)$", re.IGNORECASE)


class MismatchError(Exception):
    """The netlist cannot take mismatch."""


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def blocks(lines):
    """{name: (first, last)} line indices of each .subckt ... .ends block."""
    found = {}
    start = None
    for index, line in enumerate(lines):
        head = SUBCKT.match(line)
        if head:
            if start is not None:
                raise MismatchError(f"nested .subckt {head.group(1)}")
            start, name = index, head.group(1)
        elif ENDS.match(line):
            if start is None:
                raise MismatchError(".ends without .subckt")
            if name in found:
                raise MismatchError(f"subcircuit {name} defined twice")
            found[name] = (start, index)
            start = None
    if start is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def per_instance(text):
    """The netlist with a renamed copy of a unit subcircuit for each of its
    instances inside another subcircuit of the text, copies appended at the
    end. Subcircuits that the text does not define (kit cells) stay shared."""
    lines = text.splitlines()
    found = blocks(lines)
    copies = []

    def instanced(first, last, parent, depth):
        if depth > 16:
            raise MismatchError(f"units nest deeper than 16 under {parent}")
        body = []
        for line in lines[first + 1:last]:
            words = line.split()
            if words and words[0][0] in "Xx" and words[-1] in found:
                unit = words[-1]
                name = f"{unit}__{parent}__{words[0]}"
                start, end = found[unit]
                copies.append(None)
                slot = len(copies) - 1
                copies[slot] = ([f".subckt {name} " + lines[start].split(None, 2)[2]]
                                + instanced(start, end, name, depth + 1)
                                + [f".ends {name}"])
                line = " ".join(words[:-1] + [name])
            body.append(line)
        return body

    out = []
    for name, (first, last) in sorted(found.items(), key=lambda item: item[1][0]):
        out.append((first, [lines[first]] + instanced(first, last, name, 0) + [lines[last]]))
    if not copies:
        return text
    result = []
    done = 0
    for first, block in out:
        result += lines[done:first] + block
        done = found[block[0].split()[1]][1] + 1
    result += lines[done:]
    for copy in copies:
        result += copy
    return "\n".join(result) + "\n"


def apply(text, seed, sigma_1fin, keep=None):
    """Return text with a delvtrand on each FinFET line and the count of
    devices that got one.

    keep(subckt, instance), if given, picks the devices that take their
    draw. Every device still draws in netlist order, so a kept device gets
    the same offset as with no keep."""
    if not sigma_1fin > 0 or not math.isfinite(sigma_1fin):
        raise MismatchError(f"sigma {sigma_1fin} is not a positive number")
    generator = np.random.default_rng(seed)
    text = per_instance(text)
    lines = []
    count = 0
    drawn = 0
    subckt = ""
    for line in text.splitlines():
        head = SUBCKT.match(line)
        if head:
            subckt = head.group(1)
        elif ENDS.match(line):
            subckt = ""
        found = INSTANCE.match(line)
        if found and not line.lstrip().startswith("*"):
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MismatchError(f"instance already has a delvtrand: {line.strip()}")
            nfin = float(found.group(2))
            if nfin <= 0:
                raise MismatchError(f"instance with nfin {nfin}: {line.strip()}")
            offset = generator.normal(0.0, sigma_1fin / math.sqrt(nfin))
            drawn += 1
            if keep is None or keep(subckt, line.split()[0]):
                line = f"{found.group(1)} delvtrand={offset:.6e}{found.group(3)}"
                count += 1
        lines.append(line)
    if drawn == 0:
        raise MismatchError("no FinFET instance found")
    if count == 0:
        raise MismatchError(f"none of the {drawn} FinFET instances is kept")
    return "\n".join(lines) + "\n", count
