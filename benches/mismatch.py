# ----------------------------------------------------------------------------
# mismatch.py  Seeded threshold mismatch on FinFET instances
# ----------------------------------------------------------------------------
"""Adds delvtrand to every BSIM-CMG instance of a netlist.

Each instance gets a threshold offset drawn from a normal distribution with
sigma vt_sigma_1fin / sqrt(nfin), from a generator seeded by the caller, so a
seed always gives the same offsets for the same netlist. The instance order of
the netlist sets which device gets which draw.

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


def apply(text, seed, sigma_1fin):
    """Return text with a delvtrand on each FinFET line and the count of
    devices that got one."""
    if not sigma_1fin > 0 or not math.isfinite(sigma_1fin):
        raise MismatchError(f"sigma {sigma_1fin} is not a positive number")
    generator = np.random.default_rng(seed)
    lines = []
    count = 0
    for line in text.splitlines():
        found = INSTANCE.match(line)
        if found and not line.lstrip().startswith("*"):
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MismatchError(f"instance already has a delvtrand: {line.strip()}")
            nfin = float(found.group(2))
            if nfin <= 0:
                raise MismatchError(f"instance with nfin {nfin}: {line.strip()}")
            offset = generator.normal(0.0, sigma_1fin / math.sqrt(nfin))
            line = f"{found.group(1)} delvtrand={offset:.6e}{found.group(3)}"
            count += 1
        lines.append(line)
    if count == 0:
        raise MismatchError("no FinFET instance found")
    return "\n".join(lines) + "\n", count
