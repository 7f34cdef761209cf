# ----------------------------------------------------------------------------
# bathtubplot.py  Dual-Dirac bathtub of the model's margin run
# ----------------------------------------------------------------------------
"""Plots the error rate against the sampling phase from the two margin logs
of one aggressor phase of benches/model.py, the sampler offset at +3 sigma
and at -3 sigma, each with lane 0's even and odd sampling phases at the code
trained at that offset. The logs of skew seed 1 sit in the sign's folder,
those of the other draws in its seedN folders.

    python3 benches/bathtubplot.py RUN/model/phaseK/plus/margin.log \
        RUN/model/phaseK/minus/margin.log RUN/model/phaseK/plus/model.params doc/bathtub_tt.png

Each eye edge carries a Gaussian of rj_rms_ps with transition density and
Dirac weight taken as one, as the model takes them, so the rate at a phase is
the sum of both edges' tails less the aperture's half width."""

import math
import pathlib
import re
import sys

import numpy as np

EDGES = re.compile(r"^# offset ([+-])3 sigma, shifts \d+ \d+: crossings (\S+) to (\S+) ps, "
                   r"bathtub (\S+) to (\S+) ps$")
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


def read_margin_log(path, sign):
    """Crossings at the offset sign ('+' or '-') that the log was judged at,
    and lane 0's sampling phases."""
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
    if set(edges) != {sign} or set(phases) != {"even", "odd"}:
        raise PlotError(f"{path}: needs the offset line of {sign}3 sigma alone and lane 0's "
                        f"even and odd lines")
    return edges[sign], phases


def error_rate(phase_ps, left_ps, right_ps, sigma_ps, width_ps):
    """Dual-Dirac rate at a phase between the two extreme crossings."""
    phase = np.asarray(phase_ps, dtype=float)
    reach_left = (phase - left_ps - width_ps / 2.0) / sigma_ps
    reach_right = (right_ps - phase - width_ps / 2.0) / sigma_ps
    tail = np.vectorize(lambda q: 0.5 * math.erfc(q / math.sqrt(2.0)))
    return np.minimum(tail(reach_left) + tail(reach_right), 1.0)


def plot(plus_log, minus_log, params, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = read_parameters(params)
    ui = values["ui_ps"]
    phase = np.linspace(0.0, ui, 801)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for sign, log, style in (("+", plus_log, "-"), ("-", minus_log, "--")):
        (left, right), phases = read_margin_log(log, sign)
        rate = error_rate(phase, left, right, values["rj_rms_ps"], values["aperture_width_ps"])
        axes.semilogy(phase, np.maximum(rate, 1e-18), style, color="tab:blue",
                      label=f"offset {sign}3 sigma")
        for name, colour in (("even", "tab:red"), ("odd", "tab:green")):
            axes.axvline(phases[name] % ui, color=colour, linewidth=1, linestyle=style,
                         label=f"lane 0 {name}, trained at {sign}3 sigma")
    axes.axhline(1e-12, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-18, 1.0)
    axes.set_xlim(0.0, ui)
    axes.set_xlabel("sampling phase after the data crossing (ps)")
    axes.set_ylabel("error rate, estimate")
    axes.set_title(f"model bathtub, rj {values['rj_rms_ps']:g} ps rms")
    axes.legend(fontsize=6, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: bathtubplot.py PLUS_LOG MINUS_LOG PARAMS OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        plot(*sys.argv[1:])
    except (OSError, PlotError) as error:
        print(f"bathtubplot: {error}", file=sys.stderr)
        sys.exit(1)
