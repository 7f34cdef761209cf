# ----------------------------------------------------------------------------
# decoder.py  Deskew code decoder levels at every code
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockbench  # noqa: E402
import lanemeas    # noqa: E402
import spicerun    # noqa: E402


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

CODES       = 64
LINES       = clockbench.THERM_LINES
DWELL_PS    = 400.0      # each code held this long
EDGE_PS     = 20.0       # code bit edges
READ_PS     = 380.0      # lines read this long after the code changes
LEVEL_FRAC  = 0.1        # a line within 10 % of its rail holds its switch

# Each line drives the gates of two 8-fin switches and their wires in
# ckdeskew, which the bench loads onto it.
SWITCH_FINS = 16
GATE_FF_FIN = 0.06

DONE = "decoder transient done"


# ----------------------------------------------------------------------------
# Deck and reading
# ----------------------------------------------------------------------------

def expected(code, line):
    """Line k of the thermometer is high while the code is k or more."""
    return code >= line


def deck(env, datafile):
    vdd = env["vdd"]
    lines = [f"cerd2d deskew code decoder, corner {env['corner']}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             "Vdd vdd 0 {vdd}", ""]
    # code bits, as the register's flops hold them
    for bit in range(6):
        points = []
        for code in range(CODES):
            level = vdd if (code >> bit) & 1 else 0.0
            start = code * DWELL_PS
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points += [(start, points[-1][1]), (start + EDGE_PS, level)]
        text = " ".join(f"{t:.1f}p {v:.4f}" for t, v in points)
        lines.append(f"Vdsk{bit} dsk{bit} 0 PWL({text})")
    therm = " ".join(f"therm{line}" for line in range(1, LINES + 1))
    lines += ["", f"Xdec vdd 0 dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 {therm} dskdec"]
    lines += [f"Cgate{line} therm{line} 0 {SWITCH_FINS * GATE_FF_FIN:.3f}f"
              for line in range(1, LINES + 1)]
    stop = CODES * DWELL_PS
    vectors = [f"v(therm{line})" for line in range(1, LINES + 1)]
    # Stacked nodes float at -40 C and stop the operating point. A 1 Gohm
    # shunt on every node fixes it and draws under 1 nA a node, against the
    # microamps that a 1-fin gate switches.
    lines += ["", ".option rshunt=1e9", f".tran 1p {stop:.1f}p 0 10p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "run", f"wrdata {datafile} " + " ".join(vectors),
              f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, stop


def levels_from(data, vdd):
    """Each line's level at the read point of every code, as a codes x lines
    array."""
    t = data["time"]
    reads = (np.arange(CODES) * DWELL_PS + READ_PS) * 1e-12
    if t[-1] < reads[-1]:
        raise clockbench.ClockError(f"decoder run ends at {t[-1]:.3e} s, before the last read")
    return np.array([[np.interp(read, t, data[f"v(therm{line})"])
                      for line in range(1, LINES + 1)] for read in reads]) / vdd


def figures(levels):
    """Wrong lines over every code, and the worst high and low levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES, LINES) or not np.all(np.isfinite(levels)):
        raise clockbench.ClockError(f"decoder levels of shape {levels.shape}, "
                                    f"{CODES} x {LINES} finite values needed")
    wanted = np.array([[expected(code, line) for line in range(1, LINES + 1)]
                       for code in range(CODES)])
    wrong = np.where(wanted, levels < 1 - LEVEL_FRAC, levels > LEVEL_FRAC)
    return {"decoder_errors": int(wrong.sum()),
            "high_min_frac": float(levels[wanted].min()),
            "low_max_frac": float(levels[~wanted].max())}


def main():
    env = clockbench.corner_env()
    workdir = Path(env["dir"])
    text, vectors, stop = deck(env, "decoder.dat")
    _, cpu = spicerun.run_text(workdir, "decoder", text, DONE, clockbench.ClockError)
    try:
        data = lanemeas.read_wrdata(str(workdir / "decoder.dat"), vectors)
    except lanemeas.MeasureError as error:
        raise clockbench.ClockError(str(error)) from None
    result = figures(levels_from(data, env["vdd"]))
    print(f"decoder_errors = {result['decoder_errors']}")
    print(f"high_min_frac = {result['high_min_frac']:.4f}")
    print(f"low_max_frac = {result['low_max_frac']:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except clockbench.ClockError as error:
        print(f"decoder: {error}", file=sys.stderr)
        sys.exit(1)
