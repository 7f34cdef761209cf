# ----------------------------------------------------------------------------
# marginplot.py  Model margin against the aggressor phase
# ----------------------------------------------------------------------------
"""Plots the sweep table that benches/model.py writes (sweep.csv in its run
folder): the margin at each aggressor phase for the sampler offset at +3 and
-3 sigma, each trained at its own offset on the sweep's own skew draw, the
other skew draws at the phases of least margin as points, and the limit.

    python3 benches/marginplot.py RUN/model/sweep.csv "title" doc/margin_scan_ff_hot_wire2x.png
"""

import csv
import math
import pathlib
import sys

import numpy as np

COLUMNS = ["aggressor_ui", "offset", "seed", "shift_a", "shift_b", "margin_ui",
           "margin_rj707_ui", "code_lane0", "worst_lane"]
SIGNS = ("plus", "minus")
FIRST_SEED = 1
MIN_PHASES = 32
LIMIT_UI = 0.20


class PlotError(Exception):
    """The sweep table cannot be read."""


def read_rows(path):
    """(phase, sign, seed) to margin for every row of the table."""
    path = pathlib.Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not rows or rows[0] != COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS) or row[1] not in SIGNS:
            raise PlotError(f"{path}:{number}: garbled row {row}")
        try:
            phase, seed, margin = float(row[0]), int(row[2]), float(row[5])
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled row {row}") from None
        if not (math.isfinite(phase) and math.isfinite(margin) and 0 <= phase < 1 and seed > 0):
            raise PlotError(f"{path}:{number}: phase, seed or margin out of range in {row}")
        key = (phase, row[1], seed)
        if key in table:
            raise PlotError(f"{path}:{number}: phase {phase} {row[1]} seed {seed} given twice")
        table[key] = margin
    return table


def read_sweep(path):
    """Phases in order, each sign's margins on the sweep's own draw, and the
    other draws as (phase, sign, seed, margin)."""
    table = read_rows(path)
    scan = {sign: {phase: margin for (phase, each, seed), margin in table.items()
                   if each == sign and seed == FIRST_SEED} for sign in SIGNS}
    if set(scan["plus"]) != set(scan["minus"]) or len(scan["plus"]) < MIN_PHASES:
        raise PlotError(f"{path}: needs the same {MIN_PHASES} or more phases for both signs "
                        f"on skew seed {FIRST_SEED}")
    draws = sorted((phase, sign, seed, margin) for (phase, sign, seed), margin in table.items()
                   if seed != FIRST_SEED)
    phases = np.array(sorted(scan["plus"]))
    for phase, sign, seed, _ in draws:
        if phase not in scan[sign]:
            raise PlotError(f"{path}: skew seed {seed} at {phase} {sign}, a phase not swept")
    return phases, {sign: np.array([scan[sign][p] for p in phases]) for sign in SIGNS}, draws


def worst(phases, margins, draws=()):
    """Phase, sign, seed and margin of the least margin; a tie keeps plus,
    then the earlier phase, then the sweep's own draw."""
    best = None
    for sign in SIGNS:
        index = int(np.argmin(margins[sign]))
        if best is None or margins[sign][index] < best[3]:
            best = (float(phases[index]), sign, FIRST_SEED, float(margins[sign][index]))
    for phase, sign, seed, margin in draws:
        if margin < best[3]:
            best = (phase, sign, seed, margin)
    return best


def plot(table, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases, margins, draws = read_sweep(table)
    phase, sign, seed, least = worst(phases, margins, draws)
    colours = {"plus": "tab:blue", "minus": "tab:red"}
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for each, style in (("plus", "o-"), ("minus", "s--")):
        axes.plot(phases, margins[each], style, color=colours[each], markersize=3,
                  label=f"offset {'+' if each == 'plus' else '-'}3 sigma, skew seed {FIRST_SEED}")
    for each in SIGNS:
        drawn = [(p, m) for p, s, _, m in draws if s == each]
        if drawn:
            axes.plot(*zip(*drawn), "x", color=colours[each], markersize=5,
                      label=f"offset {'+' if each == 'plus' else '-'}3 sigma, other skew seeds")
    axes.axhline(LIMIT_UI, color="grey", linewidth=0.8, linestyle=":", label="limit")
    axes.annotate(f"{least:.3f} UI, seed {seed}", (phase, least), textcoords="offset points",
                  xytext=(6, -12), fontsize=8)
    axes.set_xlim(0.0, 1.0)
    axes.set_ylim(0.0, max(0.7, float(max(m.max() for m in margins.values())) + 0.05))
    axes.set_xlabel("aggressor phase against the victim (UI)")
    axes.set_ylabel("margin at 1e-12, estimate (UI)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, loc="lower right")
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
