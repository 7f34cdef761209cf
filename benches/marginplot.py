# ----------------------------------------------------------------------------
# marginplot.py  Model margin against the aggressor phase
# ----------------------------------------------------------------------------
"""Plots the sweep table that benches/model.py writes (sweep.csv in its run
folder): the margin at each aggressor phase for the sampler offset at +3 and
-3 sigma, each trained at its own offset, with the limit.

    python3 benches/marginplot.py RUN/model/sweep.csv "title" doc/margin_scan_ss_hot.png
"""

import csv
import math
import pathlib
import sys

import numpy as np

COLUMNS = ["aggressor_ui", "offset", "shift_a", "shift_b", "margin_ui", "code_lane0",
           "worst_lane"]
LIMIT_UI = 0.20


class PlotError(Exception):
    """The sweep table cannot be read."""


def read_sweep(path):
    """Phases and margins of each offset sign, in phase order."""
    path = pathlib.Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not rows or rows[0] != COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(COLUMNS)}")
    scan = {"plus": {}, "minus": {}}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS) or row[1] not in scan:
            raise PlotError(f"{path}:{number}: garbled row {row}")
        try:
            phase, margin = float(row[0]), float(row[4])
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled row {row}") from None
        if not (math.isfinite(phase) and math.isfinite(margin) and 0 <= phase < 1):
            raise PlotError(f"{path}:{number}: phase or margin out of range in {row}")
        if phase in scan[row[1]]:
            raise PlotError(f"{path}:{number}: phase {phase} given twice for {row[1]}")
        scan[row[1]][phase] = margin
    if set(scan["plus"]) != set(scan["minus"]) or len(scan["plus"]) < 8:
        raise PlotError(f"{path}: needs the same eight or more phases for both signs")
    phases = np.array(sorted(scan["plus"]))
    return phases, {sign: np.array([scan[sign][p] for p in phases]) for sign in scan}


def worst(phases, margins):
    """Phase, sign and margin of the least margin; a tie keeps plus, then the
    earlier phase."""
    best = None
    for sign in ("plus", "minus"):
        index = int(np.argmin(margins[sign]))
        if best is None or margins[sign][index] < best[2]:
            best = (float(phases[index]), sign, float(margins[sign][index]))
    return best


def plot(table, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases, margins = read_sweep(table)
    phase, sign, least = worst(phases, margins)
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for each, style in (("plus", "o-"), ("minus", "s--")):
        axes.plot(phases, margins[each], style, color="tab:blue" if each == "plus" else "tab:red",
                  label=f"offset {'+' if each == 'plus' else '-'}3 sigma")
    axes.axhline(LIMIT_UI, color="grey", linewidth=0.8, linestyle=":", label="limit")
    axes.annotate(f"{least:.3f} UI", (phase, least), textcoords="offset points",
                  xytext=(6, -12), fontsize=8)
    axes.set_xlim(0.0, 1.0)
    axes.set_ylim(0.0, max(0.7, float(max(m.max() for m in margins.values())) + 0.05))
    axes.set_xlabel("aggressor phase against the victim (UI)")
    axes.set_ylabel("margin at 1e-12, estimate (UI)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: marginplot.py SWEEP_CSV TITLE OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        plot(*sys.argv[1:])
    except PlotError as error:
        print(f"marginplot: {error}", file=sys.stderr)
        sys.exit(1)
