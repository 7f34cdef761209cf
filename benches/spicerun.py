# ----------------------------------------------------------------------------
# spicerun.py  ngspice batch runs and their log checks
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

# ngspice can exit 0 after any of these
ABORTS = (r"^\s*error", r"timestep too small", r"simulation aborted",
          r"simulation\(s\) aborted", r"doAnalyses: .*failed")


def osdi_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


def write_init(workdir, error=RuntimeError):
    """One thread and the kit's BSIM-CMG model for every run in workdir."""
    osdi = osdi_path()
    if not osdi.is_file():
        raise error(f"{osdi}: no such file")
    Path(workdir, ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def check_log(text, marker, where="log", error=RuntimeError, aborts=()):
    """Fail unless the log reached marker and shows no abort, of ABORTS or
    of the caller's own aborts."""
    for pattern in ABORTS + tuple(aborts):
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if found:
            raise error(f"ngspice reported '{found.group(0).strip()}'; see {where}")
    if not re.search(rf"^\s*{re.escape(marker)}\s*$", text, re.MULTILINE):
        raise error(f"no '{marker}' line, so the analysis did not end; see {where}")


def run(workdir, deck, marker, error=RuntimeError, aborts=()):
    """Run ngspice in batch mode on deck inside workdir.

    Returns the log text and the CPU seconds (user and system) of the run.
    The log lands in workdir beside the deck's data files."""
    workdir = Path(workdir)
    log = workdir / (Path(deck).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())],
                                    cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError as reason:
        raise error(f"cannot start ngspice: {reason}") from reason
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice exited {result.returncode}; see {log}")
    check_log(text, marker, log, error, aborts)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu


def bench_cpu_s():
    """CPU seconds of this process and every child it waited for, user and
    system: what a whole bench run costs, simulators and models included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_text(workdir, name, text, marker, error=RuntimeError, aborts=()):
    """Write the deck text as name.sp in workdir with its .spiceinit, then run it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_init(workdir, error)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return run(workdir, deck, marker, error, aborts)
