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

import itertools
import os
import pathlib
import random
import re
import resource
import shutil
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402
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
    ("restart_link_up",    TYPICAL),
    ("sparse_errors_counted", TYPICAL),
    ("restart_timings",    TYPICAL),
    ("restart_round_trip", TYPICAL),
]

# ---- repair cases
# Every single lane of the 18, a fixed seeded sample of lane pairs that holds
# the pairs named below, crossed lanes, and three failed lanes. The failure
# kinds rotate over the lanes, so that every kind meets data lanes, spares
# and lane 0, whose source is the alignment reference.
KINDS = ("open", "stuck0", "stuck1", "late", "sparse")
REPAIR_SEED = 16
PAIR_COUNT = 44
NAMED_PAIRS = [(0, 15), (0, 17), (15, 16), (16, 17), (4, 5), (8, 16)]
CROSSED = [(4, 5), (0, 1), (15, 16), (3, 17), (16, 17)]
THREE_FAILED = [
    ((2, "open"), (9, "stuck0"), (14, "stuck1")),
    ((1, "open"), (8, "late"), (12, "stuck1")),
    ((5, "cross"), (6, "cross"), (10, "open")),
]

MISSES = CASES_DIR / "logic_misses.txt"

CASE_LINE = re.compile(r"^case (\S+) (pass|fail) (.*)$")
CHECK_LINE = re.compile(r"^check (\S+): FAIL (.*)$")
NOTE_LINE = re.compile(r"^note (\S+): (.*)$")


class LogicError(Exception):
    """The logic bench cannot give its figures."""


def repair_pairs(seed=REPAIR_SEED, count=PAIR_COUNT):
    """The named pairs and a seeded sample of the others, count in all."""
    others = [pair for pair in itertools.combinations(range(training.LANES), 2)
              if pair not in NAMED_PAIRS]
    return NAMED_PAIRS + sorted(random.Random(seed).sample(others, count - len(NAMED_PAIRS)))


def repair_cases():
    """(name, faults) of every repair case, faults a list of (lane, kind)."""
    cases = []
    for lane in range(training.LANES):
        kind = KINDS[lane % len(KINDS)]
        cases.append((f"repair_single_{lane:02d}_{kind}", [(lane, kind)]))
    for number, (first, second) in enumerate(repair_pairs()):
        kinds = KINDS[number % len(KINDS)], KINDS[(number + 2) % len(KINDS)]
        cases.append((f"repair_pair_{first:02d}_{second:02d}_{kinds[0]}_{kinds[1]}",
                       [(first, kinds[0]), (second, kinds[1])]))
    for first, second in CROSSED:
        cases.append((f"repair_cross_{first:02d}_{second:02d}",
                      [(first, "cross"), (second, "cross")]))
    for faults in THREE_FAILED:
        name = "_".join(f"{lane:02d}_{kind}" for lane, kind in faults)
        cases.append((f"repair_three_{name}", list(faults)))
    return cases


def fault_options(faults):
    options = []
    for letter, (lane, kind) in zip("abc", faults):
        options += [f"+lane_{letter}={lane}", f"+kind_{letter}={kind}"]
    return options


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

    # ---- repair cases in Verilator
    repairs = []
    for name, faults in repair_cases():
        command = verilator + ["+case=repair", f"+name={name}", f"+params={typical}"] \
            + fault_options(faults)
        result = run_case(name, command, workdir)
        result["params"] = typical.name
        repairs.append(result)
    results += repairs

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
    print(f"repair_cases = {len(repairs)}")
    print(f"repair_failed = {sum(r['verdict'] == 'fail' for r in repairs)}")
    print(f"reset_unknown_bits = {reset_unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, training.TrainingError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
