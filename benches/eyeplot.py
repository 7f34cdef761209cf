# ----------------------------------------------------------------------------
# eyeplot.py  Eye diagram of a lane run at the sampler input
# ----------------------------------------------------------------------------
"""python3 benches/eyeplot.py RUN_DIR OUT.png [TITLE]

Reads lane.dat of a lane run (benches/lane.py) and folds the sampler input
over two UI from the lane bench's eye window to two words before the end. Needs matplotlib,
which only this plot uses."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas as meas  # noqa: E402

UI = 40e-12
WORD = lane.WORD_BITS * UI


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = pathlib.Path(argv[1])
    data = meas.read_wrdata(str(run / "lane.dat"), ["v(rxpad)", "v(vref)"])
    t = data["time"]
    v = data["v(rxpad)"]
    reference = float(np.median(data["v(vref)"]))

    start = lane.START_PS * 1e-12 + (lane.SKIP_WORDS + 1) * WORD
    end = t[-1] - 2 * WORD
    opening = meas.eye(t, v, reference, UI, start, end)
    inside = (t >= start) & (t < end)
    phase = np.mod(t[inside] - opening.centre_s + UI, 2 * UI)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v[inside], breaks)):
        axes.plot(piece_t * 1e12, piece_v, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axhline(reference, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("sampler input (V)")
    title = argv[3] if len(argv) > 3 else "Sampler input"
    axes.set_title(f"{title}: width {opening.width_ui:.2f} UI, "
                   f"height {opening.height_v * 1e3:.0f} mV")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
