# ----------------------------------------------------------------------------
# logic.py  Logic bench: both dies around the lane model, reset test
# ----------------------------------------------------------------------------
"""Runs the link bench's cases in Verilator and its reset case in Icarus, and
prints failures, cases and reset_unknown_bits with a line for each case.
Every case that fails stays in the list. A failed check named in
tests/cases/logic_misses.txt is a listed miss: it is printed and counted as
listed_misses, not in failures, and a listed miss that no longer fails is
printed too.

Verilator runs the cases because the model's real-number word path costs
about 20 s of Icarus time per simulated microsecond, which would put the
100 ppm case alone near 20 minutes. The reset test needs four-state values,
so it runs in Icarus."""

import os
import pathlib
import re
import resource
import shutil
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import training  # noqa: E402

ROOT = training.ROOT
CASES_DIR = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------------
# Cases and their parameter files
# ----------------------------------------------------------------------------

TYPICAL = "model_tt.params"
FAST = "model_ff*.params"
SLOW = "model_ss*.params"
SLOW_HOT = "model_ss_hot.params"

CASES = [
    ("all_good",           TYPICAL),
    ("lane_open",          TYPICAL),
    ("three_lanes_failed", TYPICAL),
    ("clock_absent",       TYPICAL),
    ("clock_lost_search",  TYPICAL),
    ("sideband_cut",       TYPICAL),
    ("stuck_zero",         TYPICAL),
    ("stuck_one",          TYPICAL),
    ("skews_whole_ui",     FAST),
    ("windows_two",        TYPICAL),
    ("windows_three",      SLOW),
    ("closed_all",         TYPICAL),
    ("closed_six",         TYPICAL),
    ("ppm_100",            TYPICAL),
    ("seeds_typical",      TYPICAL),
    ("seeds_fast",         FAST),
    ("training_slow",      SLOW_HOT, ["+seed=1", "+failed_lane=7"]),
]

MISSES = CASES_DIR / "logic_misses.txt"

CASE_LINE = re.compile(r"^case (\S+) (pass|fail) (.*)$")
CHECK_LINE = re.compile(r"^check (\S+): FAIL (.*)$")
NOTE_LINE = re.compile(r"^note (\S+): (.*)$")


class LogicError(Exception):
    """The logic bench cannot give its figures."""


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def parameter_file(pattern):
    """The named file or, of several files of a corner, the one with the
    shortest deskew range at the fast corner (it cuts off the most eyes) and
    the longest at the slow one (it holds the most windows)."""
    found = sorted(CASES_DIR.glob(pattern))
    if not found:
        return None
    if pattern == SLOW:
        return max(found, key=deskew_range_ps)
    return min(found, key=deskew_range_ps)


def deskew_range_ps(path):
    delays = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "delay_ps":
            delays[int(fields[1])] = float(fields[2])
    if 0 not in delays or 63 not in delays:
        raise LogicError(f"{path}: no deskew code table")
    return delays[63] - delays[0]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_case(text, name):
    """Result, case line, failed checks and notes of one case's output."""
    try:
        result = training.parse_result(text, name)
    except training.TrainingError as error:
        raise LogicError(str(error)) from error
    lines = [line.strip() for line in text.splitlines()]
    summary = [m for m in (CASE_LINE.match(line) for line in lines) if m and m.group(1) == name]
    if len(summary) != 1:
        raise LogicError(f"case {name}: {len(summary)} case lines, expected one")
    misses = [m.group(2) for m in (CHECK_LINE.match(line) for line in lines) if m and m.group(1) == name]
    notes = [m.group(2) for m in (NOTE_LINE.match(line) for line in lines) if m and m.group(1) == name]
    if len(misses) != result["failures"]:
        raise LogicError(f"case {name}: {len(misses)} failed checks listed, {result['failures']} counted")
    if result["failures"] == 0 and summary[0].group(2) != "pass":
        raise LogicError(f"case {name}: no failed check but the case line says fail")
    result.update(name=name, verdict=summary[0].group(2), summary=summary[0].group(3),
                  misses=misses, notes=notes)
    return result


def read_misses(path=MISSES):
    """Listed misses as a set of (case, message), one 'case<TAB>message' a line."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LogicError(f"cannot read the listed misses: {error}") from error
    listed = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        case, tab, message = line.partition("\t")
        if not tab or not case.strip() or not message.strip() or " " in case.strip():
            raise LogicError(f"{path}:{number}: not 'case<TAB>message': {line!r}")
        entry = (case.strip(), message.strip())
        if entry in listed:
            raise LogicError(f"{path}:{number}: listed twice: {line!r}")
        listed.add(entry)
    return listed


def sort_misses(results, listed):
    """Failed checks not on the list, those on it, and list entries that did
    not fail."""
    unlisted, seen = [], set()
    for result in results:
        for miss in result["misses"]:
            entry = (result["name"], miss)
            if entry in listed:
                seen.add(entry)
            else:
                unlisted.append(entry)
    return unlisted, sorted(seen), sorted(listed - seen)


def run_case(name, command, workdir):
    log = pathlib.Path(workdir) / f"{name}.log"
    try:
        text = training.run(command, workdir, log)
    except training.TrainingError as error:
        raise LogicError(f"case {name}: {error}") from error
    return parse_case(text, name)


def missing_case(name, reason):
    return {"name": name, "verdict": "fail", "summary": reason, "checks": 1, "failures": 1,
            "unknown": 0, "misses": [reason], "notes": []}


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)
    listed = read_misses()
    typical = CASES_DIR / TYPICAL
    if not typical.is_file():
        raise LogicError(f"no parameter file {typical}")

    # a build left from an earlier run of the folder would hide source changes
    for build in ("verilator", "icarus"):
        shutil.rmtree(workdir / build, ignore_errors=True)
    try:
        verilator, bench = training.verilator_bench(workdir)
        icarus = training.compile_icarus(workdir / "icarus")
    except training.TrainingError as error:
        raise LogicError(str(error)) from error
    print(f"# {bench}")

    # ---- reset test in Icarus
    results = [run_case("reset", icarus + ["+case=reset", f"+params={typical}"],
                        workdir / "icarus")]
    reset_unknown = results[0]["unknown"]

    # ---- cases in Verilator
    for name, pattern, *options in CASES:
        params = parameter_file(pattern)
        if params is None:
            results.append(missing_case(name, f"no parameter file tests/cases/{pattern}"))
            continue
        trace = workdir / f"{name}.trace"
        command = verilator + [f"+case={name}", f"+params={params}", f"+trace={trace}",
                   f"+codes={workdir / (name + '.codes')}"] + (options[0] if options else [])
        result = run_case(name, command, workdir)
        result["params"] = params.name
        results.append(result)

    # ---- report
    unlisted, seen, passing = sort_misses(results, listed)
    for r in results:
        print(f"# {r['name']:<19} {r['verdict']:<4} {r.get('params', '')} {r['summary']}")
        for note in r["notes"]:
            print(f"#   note: {note}")
        for miss in r["misses"]:
            kind = "listed miss" if (r["name"], miss) in listed else "miss"
            print(f"#   {kind}: {miss}")
    for case, message in passing:
        print(f"# listed miss that no longer fails: {case}: {message}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(seen)}")
    print(f"listed_misses_passing = {len(passing)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_bits = {reset_unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, training.TrainingError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
