# ----------------------------------------------------------------------------
# bathtubplot.py  Dual-Dirac bathtub of the model's margin run
# ----------------------------------------------------------------------------
"""Plots the error rate against the sampling phase from a margin log of
benches/model.py, for the sampler offset at +3 and -3 sigma, with lane 0's
even and odd sampling phases.

    python3 benches/bathtubplot.py RUN/model/margin.log RUN/model/model.params doc/bathtub_tt.png

Each eye edge carries a Gaussian of rj_rms_ps with transition density and
Dirac weight taken as one, as the model takes them, so the rate at a phase is
the sum of both edges' tails less the aperture's half width."""

import math
import pathlib
import re
import sys

import numpy as np

EDGES = re.compile(r"^# offset ([+-])3 sigma: crossings (\S+) to (\S+) ps, bathtub (\S+) to (\S+) ps$")
LANE0 = re.compile(r"^# lane 0 (even|odd)\s+code \d+ skew \S+ ps phase (\S+) ps margin (\S+) UI$")


class PlotError(Exception):
    """The margin log or the parameters cannot be read."""


def read_parameters(path, names=("ui_ps", "rj_rms_ps", "aperture_width_ps")):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise PlotError(f"{path}: {words[0]} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return values


def read_margin_log(path):
    """Crossings of each offset sign and lane 0's sampling phases."""
    edges, phases = {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        found = EDGES.match(line)
        if found:
            try:
                edges[found.group(1)] = tuple(float(found.group(k)) for k in (2, 3))
            except ValueError:
                raise PlotError(f"{path}: garbled line '{line}'") from None
        found = LANE0.match(line)
        if found:
            phases[found.group(1)] = float(found.group(2))
    if set(edges) != {"+", "-"} or set(phases) != {"even", "odd"}:
        raise PlotError(f"{path}: needs both offset lines and lane 0's even and odd lines")
    return edges, phases


def error_rate(phase_ps, left_ps, right_ps, sigma_ps, width_ps):
    """Dual-Dirac rate at a phase between the two extreme crossings."""
    phase = np.asarray(phase_ps, dtype=float)
    reach_left = (phase - left_ps - width_ps / 2.0) / sigma_ps
    reach_right = (right_ps - phase - width_ps / 2.0) / sigma_ps
    tail = np.vectorize(lambda q: 0.5 * math.erfc(q / math.sqrt(2.0)))
    return np.minimum(tail(reach_left) + tail(reach_right), 1.0)


def plot(log, params, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = read_parameters(params)
    edges, phases = read_margin_log(log)
    ui = values["ui_ps"]
    phase = np.linspace(0.0, ui, 801)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for sign, style in (("+", "-"), ("-", "--")):
        left, right = edges[sign]
        rate = error_rate(phase, left, right, values["rj_rms_ps"], values["aperture_width_ps"])
        axes.semilogy(phase, np.maximum(rate, 1e-18), style, color="tab:blue",
                      label=f"offset {sign}3 sigma")
    for name, colour in (("even", "tab:red"), ("odd", "tab:green")):
        placed = phases[name] % ui
        axes.axvline(placed, color=colour, linewidth=1, label=f"lane 0 {name}")
    axes.axhline(1e-12, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-18, 1.0)
    axes.set_xlim(0.0, ui)
    axes.set_xlabel("sampling phase after the data crossing (ps)")
    axes.set_ylabel("error rate, estimate")
    axes.set_title(f"model bathtub, rj {values['rj_rms_ps']:g} ps rms")
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: bathtubplot.py MARGIN_LOG PARAMS OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        plot(*sys.argv[1:])
    except (OSError, PlotError) as error:
        print(f"bathtubplot: {error}", file=sys.stderr)
        sys.exit(1)
