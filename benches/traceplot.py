# ----------------------------------------------------------------------------
# traceplot.py  Plot of a training sweep: pass map and chosen codes
# ----------------------------------------------------------------------------
"""Trains both dies around the model with a parameter file and plots each
lane's passing codes in the deskew sweep, with the code chosen for it.

    python3 benches/traceplot.py tests/cases/model_tt.params doc/training_tt.png"""

import pathlib
import re
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import training  # noqa: E402

SWEEP = re.compile(r"^sweep (\d+) (\d+) ([01])$")
CHOSEN = re.compile(r"^chosen (\d+) (\d+) ([01])$")


def read_trace(path):
    """Pass map [lane][code], chosen codes and lanes in use of a trace file."""
    passing = np.full((training.LANES, 64), -1, dtype=int)
    chosen, in_use = {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        sweep, pick = SWEEP.match(line), CHOSEN.match(line)
        if sweep:
            passing[int(sweep.group(1)), int(sweep.group(2))] = int(sweep.group(3))
        elif pick:
            chosen[int(pick.group(1))] = int(pick.group(2))
            in_use[int(pick.group(1))] = pick.group(3) == "1"
        else:
            raise training.TrainingError(f"{path}: bad trace line '{line}'")
    if (passing < 0).any() or len(chosen) != training.LANES:
        raise training.TrainingError(f"{path}: trace incomplete")
    return passing, chosen, in_use


def plot(passing, chosen, in_use, title, out):
    figure, axes = plt.subplots(figsize=(7.0, 3.6))
    axes.imshow(passing, aspect="auto", cmap="Greys_r", vmin=-0.6, vmax=1.0,
                interpolation="nearest", origin="lower",
                extent=(-0.5, 63.5, -0.5, training.LANES - 0.5))
    for lane in range(training.LANES):
        if in_use[lane]:
            axes.plot(chosen[lane], lane, marker="o", color="tab:red", markersize=4)
        else:
            axes.plot(chosen[lane], lane, marker="x", color="tab:blue", markersize=5)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("physical lane")
    axes.set_yticks(range(0, training.LANES, 2))
    axes.set_title(title, fontsize=9)
    axes.plot([], [], "s", color="white", markeredgecolor="grey", label="pass")
    axes.plot([], [], "s", color="dimgrey", label="fail")
    axes.plot([], [], "o", color="tab:red", label="chosen, in use")
    axes.plot([], [], "x", color="tab:blue", label="not in use")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: traceplot.py PARAMS PNG")
    params, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    with tempfile.TemporaryDirectory(prefix="traceplot_") as work:
        trace = pathlib.Path(work) / "trace.txt"
        result = training.run_training(params, work, trace_file=trace, simulator="verilator")
        passing, chosen, in_use = read_trace(trace)
    title = (f"{params.stem}: training {result['status']}, lane 7 open, "
             f"skews from seed 1 (model, logic RTL)")
    plot(passing, chosen, in_use, title, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except training.TrainingError as error:
        sys.exit(f"traceplot: {error}")
