# ----------------------------------------------------------------------------
# flow.py  Flow bench: OpenSTA on both routed dies at two corners
# ----------------------------------------------------------------------------
"""Times each die's routed netlist and parasitics from the stock flow against
the SDC in flow/DIE, so an edited SDC changes the figures without routing
again. Each corner is a session of its own. Prints the worse die's figures."""

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMING_TCL = ROOT / "benches" / "flow_timing.tcl"
BUILD = ROOT / "build" / "flow"

DIES = ("cerd2d_rx", "cerd2d_tx")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
WORD_CLOCKS = {"cerd2d_rx": ("clk", "fwd_clk32"), "cerd2d_tx": ("clk",)}
SERIAL_CLOCKS = {"cerd2d_rx": ("fwd_clk16",), "cerd2d_tx": ("clk16",)}
DRC_METRIC = "detailedroute__route__drc_errors"
SESSION_TIMEOUT_S = 1800


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files of a routed die
# ----------------------------------------------------------------------------

def die_files(die, build=BUILD):
    base = pathlib.Path(build) / die
    files = {
        "netlist": base / "results" / "asap7" / die / "base" / "6_final.v",
        "spef":    base / "results" / "asap7" / die / "base" / "6_final.spef",
        "route":   base / "logs" / "asap7" / die / "base" / "5_2_route.json",
        "sdc":     ROOT / "flow" / die / "constraint.sdc",
        "config":  ROOT / "flow" / die / "config.mk",
    }
    for name, path in files.items():
        if not path.is_file():
            raise FlowError(f"{die}: no {name} file {path}")
    return files


def liberty_files(die, variable):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / die / 'config.mk'}",
               f"WORK_HOME={BUILD / die}", f"print-{variable}"]
    env = dict(os.environ, CERD2D_ROOT=str(ROOT))
    result = subprocess.run(command, capture_output=True, text=True, env=env, check=False)
    if result.returncode:
        raise FlowError(f"{die}: make print-{variable} failed: {result.stderr.strip()[-300:]}")
    return parse_print(result.stdout, variable)


def parse_print(text, variable):
    for line in text.splitlines():
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            if not files:
                break
            for path in files:
                if not pathlib.Path(path).is_file():
                    raise FlowError(f"{variable}: no liberty file {path}")
            return files
    raise FlowError(f"no liberty list {variable} in the flow's settings")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_route(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics hold no count {DRC_METRIC}")
    return value


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
CLOCK_LINE = re.compile(r"^clock (\S+) (\S+)$")
UNIT_LINE = re.compile(r"^\s*time (\S+)$")


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: not a number: {text}") from error
    if value != value or abs(value) >= 1e29:
        raise FlowError(f"{what}: no constrained path ({text})")
    return value


def parse_timing(text):
    """Slacks in ps and clock periods in ns from one session's output."""
    unit = None
    slack = {}
    clocks = {}
    for line in text.splitlines():
        if m := UNIT_LINE.match(line):
            unit = m.group(1)
        elif m := SLACK_LINE.match(line.strip()):
            slack["setup" if m.group(1) == "max" else "hold"] = m.group(2)
        elif m := CLOCK_LINE.match(line.strip()):
            clocks[m.group(1)] = m.group(2)
    if unit not in ("1ps", "ps"):
        raise FlowError(f"session time unit is {unit}, not ps")
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"no worst {kind} slack in the session's output")
    if not clocks:
        raise FlowError("no clocks in the session's output")
    return {
        "setup_ps": number(slack["setup"], "setup slack"),
        "hold_ps": number(slack["hold"], "hold slack"),
        "periods_ns": {name: number(value, f"clock {name}") / 1000 for name, value in clocks.items()},
    }


DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$")
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


def parse_derate(text):
    """Least distance from 1 over early and late cell and net delays, in %.

    Each side must cover cell and net delays on clock and data paths at both
    edges, and any part that no design-wide derate covers counts as 0.
    A derate on listed objects covers only them, so it is left out."""
    factors = {}
    for line in text.splitlines():
        m = DERATE_LINE.match(line.strip())
        if not m:
            continue
        words = m.group(1).split()
        if any(word.startswith("[") for word in words):
            continue
        flags = {word[1:] for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        unknown = flags - {"early", "late", *DERATE_TYPES, "cell_check", *DERATE_PATHS, *DERATE_EDGES}
        if unknown or len(values) != 1 or len(flags & {"early", "late"}) != 1:
            raise FlowError(f"unparsed derate line: {line.strip()}")
        factor = number(values[0], "derate")
        side = "early" if "early" in flags else "late"
        types = [t for t in DERATE_TYPES if t in flags] or \
            ([] if "cell_check" in flags else list(DERATE_TYPES))
        paths = [p for p in DERATE_PATHS if p in flags] or list(DERATE_PATHS)
        edges = [e for e in DERATE_EDGES if e in flags] or list(DERATE_EDGES)
        for kind in types:
            for path in paths:
                for edge in edges:
                    factors[(side, kind, path, edge)] = factor
    distances = []
    for side in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in DERATE_PATHS:
                for edge in DERATE_EDGES:
                    factor = factors.get((side, kind, path, edge))
                    if factor is None:
                        distances.append(0.0)
                    else:
                        distances.append(1 - factor if side == "early" else factor - 1)
    return round(100 * min(distances), 6)


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

def run_session(die, corner, files, liberty, workdir):
    folder = pathlib.Path(workdir) / f"{die}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    applied = folder / "applied.sdc"
    applied.unlink(missing_ok=True)
    env = dict(os.environ, FLOW_LIBERTY=" ".join(liberty), FLOW_NETLIST=str(files["netlist"]),
               FLOW_SPEF=str(files["spef"]), FLOW_SDC=str(files["sdc"]), FLOW_TOP=die,
               FLOW_APPLIED_SDC=str(applied))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)],
                                capture_output=True, text=True, env=env, cwd=folder,
                                timeout=SESSION_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{die} {corner}: OpenSTA ran past {SESSION_TIMEOUT_S} s") from error
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"{die} {corner}: OpenSTA failed: {result.stderr.strip()[-300:]}")
    if not applied.is_file():
        raise FlowError(f"{die} {corner}: OpenSTA wrote no applied SDC")
    timing = parse_timing(result.stdout)
    timing["derate_pct"] = parse_derate(applied.read_text())
    return timing


def die_periods(die, periods):
    def largest(names):
        missing = [name for name in names if name not in periods]
        if missing:
            raise FlowError(f"{die}: SDC defines no clock {', '.join(missing)}")
        return max(periods[name] for name in names)
    return largest(WORD_CLOCKS[die]), largest(SERIAL_CLOCKS[die])


# ----------------------------------------------------------------------------
# Worst of both dies
# ----------------------------------------------------------------------------

def combine(results):
    """results: {die: {"violations": n, "slow": timing, "fast": timing}}."""
    if set(results) != set(DIES):
        raise FlowError(f"results for {sorted(results)}, not {list(DIES)}")
    figures = {"route_violations": max(r["violations"] for r in results.values())}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ps"] = min(r[corner]["setup_ps"] for r in results.values())
        figures[f"hold_slack_{corner}_ps"] = min(r[corner]["hold_ps"] for r in results.values())
    word, serial = [], []
    for die, r in results.items():
        for corner in CORNERS:
            periods = die_periods(die, r[corner]["periods_ns"])
            word.append(periods[0])
            serial.append(periods[1])
    figures["word_period_ns"] = max(word)
    figures["serial_period_ns"] = max(serial)
    figures["derate_pct"] = min(r[corner]["derate_pct"] for r in results.values() for corner in CORNERS)
    return figures


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_"))
    workdir.mkdir(parents=True, exist_ok=True)

    jobs = {}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(DIES) * len(CORNERS)) as pool:
        for die in DIES:
            files = die_files(die)
            results[die] = {"violations": parse_route(files["route"].read_text())}
            for corner, variable in CORNERS.items():
                liberty = liberty_files(die, variable)
                jobs[(die, corner)] = pool.submit(run_session, die, corner, files, liberty, workdir)
        for (die, corner), job in jobs.items():
            results[die][corner] = job.result()

    for die in DIES:
        r = results[die]
        print(f"# {die:<10} route violations {r['violations']}")
        for corner in CORNERS:
            t = r[corner]
            clocks = " ".join(f"{name} {period:.3f} ns" for name, period in sorted(t["periods_ns"].items()))
            print(f"# {die:<10} {corner:<4} setup {t['setup_ps']:9.2f} ps  hold {t['hold_ps']:8.2f} ps"
                  f"  derate {t['derate_pct']:.2f} %  {clocks}")

    figures = combine(results)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
