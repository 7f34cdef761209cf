# ----------------------------------------------------------------------------
# blockbench.py  Runs a block deck and reads its log
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lanemeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN_DIR = ROOT / "build" / "blocks"

# ngspice can exit 0 after any of these
ABORTS = (r"^\s*error", r"timestep too small", r"simulation aborted",
          r"simulation\(s\) aborted", r"doAnalyses: .*failed")


class BenchError(Exception):
    """A block bench that did not run to its end or cannot be read."""


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def prepare(run_dir=RUN_DIR):
    """Build the cells and kit netlists and set up the run folder."""
    result = subprocess.run(["make", "-s", "cells", "kit"], cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"make cells kit exited {result.returncode}")
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"{osdi}: no such file")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return run_dir


def run_deck(deck, run_dir, marker):
    """Run ngspice on deck inside run_dir and return the log text.

    The deck writes its data files into the working folder, so they land in
    run_dir beside the log.
    """
    log = run_dir / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())],
                                    cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start ngspice: {error}") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log}")
    check_log(text, marker, log)
    return text


def check_log(text, marker, where="log"):
    """Fail unless the log reached marker and shows no abort."""
    for pattern in ABORTS:
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if found:
            raise BenchError(f"ngspice reported '{found.group(0).strip()}'; see {where}")
    if not re.search(rf"^\s*{re.escape(marker)}\s*$", text, re.MULTILINE):
        raise BenchError(f"no '{marker}' line, so the analysis did not end; see {where}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(text, names):
    """Values of the 'name = value' lines that the deck echoes.

    Every name must appear exactly once with a finite number.
    """
    figures = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if not lines:
            raise BenchError(f"figure {name} is missing from the log")
        if len(lines) > 1:
            raise BenchError(f"figure {name} appears {len(lines)} times in the log")
        try:
            value = float(lines[0])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: '{lines[0]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: '{lines[0]}'")
        figures[name] = value
    return figures


def command_line(argv, name, run, check, stimulus, check_input):
    """The command line that every block bench shares."""
    try:
        if len(argv) == 2 and argv[1] == "run":
            return run()
        if len(argv) == 3 and argv[1] == "check":
            return check(argv[2])
        if len(argv) == 3 and argv[1] == "stim":
            stimulus(argv[2])
            return 0
    except (lanemeas.MeasureError, BenchError) as error:
        print(f"{name} check failed: {error}")
        return 1
    print(f"usage: {name}stim.py run | stim FILE | check {check_input}", file=sys.stderr)
    return 2
