# ----------------------------------------------------------------------------
# test_logic.py  Deskew search answers and logic bench parsing
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import training  # noqa: E402

LANES = 18


# ----------------------------------------------------------------------------
# Codes file
# ----------------------------------------------------------------------------

def codes_text(status="status LINKUP none", skip=7):
    lines = [status]
    for lane in range(LANES):
        in_use = 0 if lane in (skip, 17) else 1
        lines.append(f"lane {lane} {lane + 10} {in_use} {lane * 2.125:.3f}")
    return "\n".join(lines) + "\n"


def test_codes_file_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text())
    result = training.parse_codes(path)
    assert result["status"] == "LINKUP" and result["cause"] == "none"
    assert result["codes"][0] == 10 and result["codes"][17] == 27
    assert result["in_use"] == [lane for lane in range(17) if lane != 7]
    assert result["skews_ps"][4] == pytest.approx(8.5)


def test_codes_file_failure_status(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text("status FAIL lanes"))
    result = training.parse_codes(path)
    assert result["status"] == "FAIL" and result["cause"] == "lanes"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("status LINKUP none", "status UP none"),
    lambda text: text.replace("lane 3 13 1", "lane 3 thirteen 1"),
    lambda text: text.replace("lane 5 15 1", "lane 5 75 1"),
    lambda text: text.replace("lane 9 19 1", "lane 8 19 1"),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("lane 2 12 1", "lane 2 12 0"),
    lambda text: "",
])
def test_codes_file_garbled(tmp_path, change):
    path = tmp_path / "codes.txt"
    path.write_text(change(codes_text()))
    with pytest.raises(training.TrainingError):
        training.parse_codes(path)


def test_codes_file_missing(tmp_path):
    with pytest.raises(training.TrainingError):
        training.parse_codes(tmp_path / "codes.txt")


def test_training_needs_parameter_file(tmp_path):
    with pytest.raises(training.TrainingError):
        training.run_training(tmp_path / "none.params", tmp_path)


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

CASE_OUTPUT = """check lane_open: FAIL lane 3 code 20 failed in the sweep
note lane_open: largest centring error 1.10 ps (lane 4), least headroom 0.40 ps (lane 2)
case lane_open fail codes 1 2 status LINKUP cause none
result lane_open checks 40 failures 1 unknown 0
"""


def test_case_output_read():
    result = logic.parse_case(CASE_OUTPUT, "lane_open")
    assert result["checks"] == 40 and result["failures"] == 1
    assert result["verdict"] == "fail"
    assert result["misses"] == ["lane 3 code 20 failed in the sweep"]
    assert result["notes"] == ["largest centring error 1.10 ps (lane 4), least headroom 0.40 ps (lane 2)"]


@pytest.mark.parametrize("text", [
    CASE_OUTPUT.replace("result lane_open", "result all_good"),
    CASE_OUTPUT.replace("failures 1", "failures 2"),
    CASE_OUTPUT.replace("failures 1", "failures one"),
    CASE_OUTPUT.replace("case lane_open fail", "case all_good fail"),
    "\n".join(CASE_OUTPUT.splitlines()[:-1]),
    CASE_OUTPUT + CASE_OUTPUT.splitlines()[-1] + "\n",
    "",
])
def test_case_output_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.parse_case(text, "lane_open")


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_listed_misses_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# known\nclosed_all\tlane 3 code 22 is 1.62 ps from the eye centre\n"
                    "windows_three\t11 lanes with two windows\n")
    assert logic.read_misses(path) == {("closed_all", "lane 3 code 22 is 1.62 ps from the eye centre"),
                                       ("windows_three", "11 lanes with two windows")}


@pytest.mark.parametrize("text", ["closed_all lane 3 off\n", "\tno case\n", "closed_all\t\n",
                                  "two words\tmessage\n", "a\tm\na\tm\n"])
def test_listed_misses_garbled(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_misses(path)


def test_listed_misses_missing(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_misses(tmp_path / "none.txt")


def test_misses_sorted_against_the_list():
    results = [{"name": "closed_all", "misses": ["off by 1.6 ps", "off by 1.7 ps"]},
               {"name": "all_good", "misses": ["off by 1.6 ps"]},
               {"name": "ppm_100", "misses": []}]
    listed = {("closed_all", "off by 1.6 ps"), ("ppm_100", "word lost")}
    unlisted, seen, passing = logic.sort_misses(results, listed)
    assert unlisted == [("closed_all", "off by 1.7 ps"), ("all_good", "off by 1.6 ps")]
    assert seen == [("closed_all", "off by 1.6 ps")]
    assert passing == [("ppm_100", "word lost")]


def test_fast_and_slow_files_chosen_by_range(tmp_path, monkeypatch):
    for name, step in (("model_ff_hot.params", 0.70), ("model_ff_cold.params", 0.60),
                       ("model_ss_hot.params", 1.30), ("model_ss_cold.params", 1.40)):
        (tmp_path / name).write_text(
            "".join(f"delay_ps {code} {30 + step * code:.3f}\n" for code in range(64)))
    monkeypatch.setattr(logic, "CASES_DIR", tmp_path)
    assert logic.parameter_file(logic.FAST).name == "model_ff_cold.params"
    assert logic.parameter_file(logic.SLOW).name == "model_ss_cold.params"
    assert logic.parameter_file("model_xx*.params") is None


# ----------------------------------------------------------------------------
# Search on hand-made maps, Icarus
# ----------------------------------------------------------------------------

def run_length_map(*runs):
    passing = [0] * 64
    for first, last in runs:
        for code in range(first, last + 1):
            passing[code] = 1
    return "".join(map(str, passing))


# (passing runs, UI register, minimum width, expected code, found)
MAPS = [
    ([(5, 30), (45, 63)], 56, 8, 17, 1),             # two windows, the bounded one wins
    ([(0, 9), (20, 45), (56, 63)], 56, 8, 32, 1),    # three windows
    ([(3, 12), (40, 49)], 56, 8, 44, 1),             # equal runs, tie toward the middle
    ([(14, 23), (50, 59)], 56, 8, 18, 1),            # the same tie, mirrored
    ([(0, 11), (34, 63)], 47, 8, 48, 1),             # cut-off eye, short UI: middle of the run
    ([(0, 11), (34, 63)], 56, 8, 50, 1),             # the same with a longer UI
    ([(0, 29), (52, 63)], 56, 8, 12, 1),             # cut-off eye, half a UI below the gap
    ([(0, 40)], 56, 8, 20, 1),                       # one run cut off at code 0: its middle
    ([(0, 11), (22, 23), (34, 63)], 47, 8, 48, 1),   # a blip below the minimum width
    ([(0, 5), (19, 63)], 56, 8, 41, 1),              # a narrow run at code 0 bounds the gap
    ([(0, 35), (45, 60)], 56, 8, 52, 1),             # bounded beats a wider cut-off run
    ([(10, 17)], 56, 8, 13, 1),                      # exactly the minimum width
    ([(10, 16)], 56, 8, 0, 0),                       # one code short of it
    ([(10, 16), (55, 63)], 56, 8, 59, 1),            # whole eye too narrow: not the run's edge
    ([], 56, 8, 0, 0),                               # no passing code
    ([(0, 63)], 56, 8, 31, 1),                       # every code passes
    ([(10, 16), (55, 63)], 56, 4, 13, 1),            # slow corner, a whole eye of 7 codes
    ([(7, 13), (50, 63)], 56, 4, 10, 1),             # the same, beside a wider cut-off run
    ([(20, 23)], 56, 4, 21, 1),                      # exactly the reset minimum width
    ([(20, 22)], 56, 4, 0, 0),                       # one code short of it
    ([(0, 1), (30, 32), (55, 63)], 56, 4, 59, 1),    # blips, cut-off eye at code 63
    ([(0, 8)], 56, 4, 4, 1),                         # cut-off eye at code 0: its middle
    ([(0, 31), (42, 63)], 48, 4, 12, 1),             # UI of 48, tt sweep of lane 1
    ([(0, 21), (31, 63)], 48, 4, 50, 1),             # UI of 48, ss_cold sweep of lane 16
    ([(0, 24), (37, 63)], 48, 4, 54, 1),             # UI of 48, fast corner, above the gap
    ([(0, 40), (60, 63)], 48, 4, 20, 1),             # UI of 48, clamped to the run's middle
    ([(0, 31), (42, 63)], 44, 4, 14, 1),             # reset values, 22 codes below the gap
    ([(0, 21), (31, 63)], 44, 4, 48, 1),             # reset values, 22 codes above the gap
    ([(0, 24), (37, 63)], 44, 4, 52, 1),             # reset values, fast corner, above the gap
    ([(0, 40), (60, 63)], 44, 4, 20, 1),             # reset values, clamped to the run's middle
]

def icarus_image(tmp_path_factory, bench):
    """The RTL with one bench of benches/logic compiled in Icarus."""
    image = tmp_path_factory.mktemp(bench) / f"{bench}.vvp"
    sources = training.rtl_sources() + [str(ROOT / f"benches/logic/{bench}_bench.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    return image


@pytest.fixture(scope="module")
def search_image(tmp_path_factory):
    return icarus_image(tmp_path_factory, "search")


def run_search(image, workdir, maps, ui, width):
    path = workdir / f"map_{ui}_{width}.txt"
    lines = maps + [run_length_map()] * (LANES - len(maps))
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+map={path}", f"+ui={ui}",
                           f"+width={width}"], capture_output=True, text=True, check=True)
    chosen = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "chosen":
            chosen[int(fields[1])] = (int(fields[2]), int(fields[3]))
    assert len(chosen) == LANES, done.stdout + done.stderr
    return chosen


@pytest.mark.parametrize("ui, width", [(47, 8), (56, 8), (56, 4), (48, 4), (44, 4)])
def test_search_known_answers(search_image, tmp_path, ui, width):
    cases = [case for case in MAPS if case[1:3] == (ui, width)]
    assert 0 < len(cases) <= LANES
    chosen = run_search(search_image, tmp_path, [run_length_map(*runs) for runs, *_ in cases],
                        ui, width)
    for lane, (runs, _, _, code, found) in enumerate(cases):
        assert chosen[lane] == (code, found), f"runs {runs}: got {chosen[lane]}"


def test_search_rejects_garbled_map(search_image, tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("\n".join([run_length_map((5, 30)).replace("1", "x", 1)] * LANES) + "\n")
    done = subprocess.run(["vvp", "-n", str(search_image), f"+map={path}"],
                          capture_output=True, text=True)
    assert "chosen" not in done.stdout


# ----------------------------------------------------------------------------
# Search on seeded random maps against the rule, Icarus
# ----------------------------------------------------------------------------

def passing_runs(passing):
    runs = []
    for code, bit in enumerate(passing):
        if bit and (code == 0 or not passing[code - 1]):
            runs.append([code, code])
        elif bit:
            runs[-1][1] = code
    return [tuple(run) for run in runs]


def rule_choice(passing, ui, width):
    """The search rule of the logic datasheet, section 8, as (code, found)."""
    runs = passing_runs(passing)
    kept = [run for run in runs if run[1] - run[0] + 1 >= width]
    if not kept:
        return 0, 0
    if runs == [(0, 63)]:
        return 31, 1

    bounded = [run for run in kept if run[0] != 0 and run[1] != 63]
    if bounded:
        best = bounded[0]
        for run in bounded[1:]:
            wider = run[1] - run[0] > best[1] - best[0]
            level = run[1] - run[0] == best[1] - best[0]
            if wider or (level and abs(sum(run) - 63) < abs(sum(best) - 63)):
                best = run
        return sum(best) // 2, 1

    # half a UI from the centre of the failing gap, on the wider cut-off run
    low = runs[0] if runs and runs[0][0] == 0 else None
    high = runs[-1] if runs and runs[-1][1] == 63 else None
    twice_centre = (low[1] + 1 if low else 0) + (high[0] - 1 if high else 63)
    low_kept = low in kept
    high_kept = high in kept
    if high_kept and (not low_kept or 64 - high[0] >= low[1] + 1):
        middle = (high[0] + 63) // 2
        return min(63, max((twice_centre + ui) // 2, middle)), 1
    if twice_centre <= ui:
        return 0, 1
    return min((twice_centre - ui) // 2, low[1] // 2), 1


def random_map(generator):
    kind = generator.choice(["runs", "runs", "ends", "ends", "tie", "noise", "all", "none"])
    if kind == "all":
        return [1] * 64
    if kind == "none":
        return [0] * 64
    if kind == "noise":
        density = generator.uniform(0.2, 0.9)
        return [int(generator.random() < density) for _ in range(64)]
    passing = [0] * 64
    if kind == "tie":
        width = generator.randint(1, 12)
        for first in generator.sample(range(1, 63 - width), 2):
            for code in range(first, first + width):
                passing[code] = 1
        return passing
    if kind == "ends":
        for code in list(range(generator.randint(1, 40))) + list(range(generator.randint(24, 63), 64)):
            passing[code] = 1
    for _ in range(generator.randint(0, 4)):
        first = generator.randint(0, 63)
        last = min(63, first + generator.choice([0, 1, 2, 3, 4, 6, 9, 14, 20, 30]))
        for code in range(first, last + 1):
            passing[code] = 1
    for _ in range(generator.randint(0, 3)):
        passing[generator.randint(0, 63)] ^= 1
    return passing


def test_search_matches_the_rule_on_random_maps(search_image, tmp_path):
    import random
    generator = random.Random(20260)
    settings = [(44, 4), (48, 4), (56, 8), (47, 8)] + [
        (generator.randint(24, 80), generator.randint(0, 12)) for _ in range(16)]
    mismatches = []
    for ui, width in settings:
        maps = [random_map(generator) for _ in range(LANES)]
        chosen = run_search(search_image, tmp_path, ["".join(map(str, bits)) for bits in maps],
                            ui, width)
        for lane, bits in enumerate(maps):
            if chosen[lane] != rule_choice(bits, ui, width):
                mismatches.append((ui, width, passing_runs(bits), chosen[lane],
                                   rule_choice(bits, ui, width)))
    assert len(settings) * LANES == 360
    assert not mismatches, mismatches[:5]


def test_rule_reproduces_the_known_answers():
    for runs, ui, width, code, found in MAPS:
        passing = [int(bit) for bit in run_length_map(*runs)]
        assert rule_choice(passing, ui, width) == (code, found), runs


# ----------------------------------------------------------------------------
# Alignment and verify of the receive data path
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def align_image(tmp_path_factory):
    return icarus_image(tmp_path_factory, "align")


def run_align(image, options):
    done = subprocess.run(["vvp", "-n", str(image)] + options, capture_output=True, text=True)
    assert done.returncode == 0 and "fatal" not in done.stdout.lower(), done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("align", "verify"):
            found[fields[0]] = int(fields[1], 16)
    return found


# options, then the lanes failed by alignment and, where run, by verify
ALIGN_CASES = [
    ([], [], None),
    (["+number_4=5", "+number_5=4"], [4, 5], None),     # crossed lanes
    (["+number_2=31"], [2], None),                      # no such lane number
    (["+late_9=2"], [9], None),                         # two words late
    (["+late_0=2"], [0], None),                         # the reference two words late
    (["+late_3=1"], [], None),                          # one word: delayed, no failure
    (["+number_16=3"], [], None),                       # spare not in use
    (["+map=23", "+number_16=3"], [16], None),          # spare in use for lane 3
    (["+verify"], [], []),
    (["+verify", "+error_6"], [], [6]),                 # sparse errors
    (["+verify", "+error_0"], [], [0]),                 # on the reference
    (["+verify", "+late_3=3"], [], [3]),                # three words late reads one ahead
]


@pytest.mark.parametrize("options, aligned, verified", ALIGN_CASES)
def test_alignment_known_answers(align_image, options, aligned, verified):
    found = run_align(align_image, options)
    assert found["align"] == sum(1 << lane for lane in aligned), f"{found['align']:05x}"
    if verified is None:
        assert "verify" not in found
    else:
        assert found["verify"] == sum(1 << lane for lane in verified), f"{found['verify']:05x}"


def test_alignment_bench_rejects_bad_delay(align_image):
    done = subprocess.run(["vvp", "-n", str(align_image), "+late_2=7"], capture_output=True,
                          text=True)
    assert not any(line.startswith("align ") for line in done.stdout.splitlines())
    assert "FATAL" in done.stdout.upper()


# ----------------------------------------------------------------------------
# Error counters and their crossing to the local clock
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def counter_image(tmp_path_factory):
    return icarus_image(tmp_path_factory, "counter")


def run_counters(image, options):
    done = subprocess.run(["vvp", "-n", str(image)] + options, capture_output=True, text=True)
    assert done.returncode == 0 and "fatal" not in done.stdout.lower(), done.stdout + done.stderr
    counts = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "count":
            lane, read_lane, value = map(int, fields[1:])
            assert read_lane == lane, line
            counts[lane] = value
    assert sorted(counts) == list(range(LANES)) + [20], done.stdout
    return counts


# options, then the counts of the lanes that are not 0
COUNTER_CASES = [
    # saturation, and local clocks slower and faster than the word clock
    (["+words=70000", "+every_3=1", "+every_5=70", "+every_17=7", "+local_ps=1700"],
     {3: 65535, 5: 1000, 17: 10000}),
    (["+words=300", "+every_0=3", "+every_16=1", "+local_ps=600"], {0: 100, 16: 300}),
    (["+words=300", "+every_0=3", "+nolink"], {}),    # not counted outside link up
    (["+words=300", "+every_0=3", "+drop"], {}),      # cleared when the link drops
]


@pytest.mark.parametrize("options, expected", COUNTER_CASES)
def test_error_counters_known_counts(counter_image, options, expected):
    counts = run_counters(counter_image, options)
    assert counts == {lane: expected.get(lane, 0) for lane in list(range(LANES)) + [20]}


def test_error_counter_bench_rejects_bad_setting(counter_image):
    done = subprocess.run(["vvp", "-n", str(counter_image), "+words=-5"], capture_output=True,
                          text=True)
    assert not any(line.startswith("count ") for line in done.stdout.splitlines())
    assert "FATAL" in done.stdout.upper()


# ----------------------------------------------------------------------------
# Repair cases of the logic bench
# ----------------------------------------------------------------------------

def test_repair_cases_cover_the_width():
    cases = dict(logic.repair_cases())
    singles = [faults for name, faults in cases.items() if name.startswith("repair_single_")]
    assert sorted(faults[0][0] for faults in singles) == list(range(LANES))
    pairs = [tuple(lane for lane, _ in faults) for name, faults in cases.items()
             if name.startswith("repair_pair_")]
    assert len(pairs) >= 40 and len(set(pairs)) == len(pairs)
    for pair in [(0, 15), (0, 17), (15, 16), (16, 17)]:
        assert pair in pairs
    assert any(b == a + 1 and b < 16 for a, b in pairs)
    assert any(a < 16 <= b for a, b in pairs)
    kinds = {kind for faults in cases.values() for _, kind in faults}
    assert kinds == {"open", "stuck0", "stuck1", "late", "sparse", "cross"}
    assert any(len(faults) == 3 for faults in cases.values())


def test_repair_pairs_seeded():
    assert logic.repair_pairs() == logic.repair_pairs()
    assert logic.repair_pairs(seed=1) != logic.repair_pairs(seed=2)
    assert logic.repair_pairs()[:len(logic.NAMED_PAIRS)] == logic.NAMED_PAIRS


def test_fault_options():
    assert logic.fault_options([(3, "late"), (16, "open")]) == [
        "+lane_a=3", "+kind_a=late", "+lane_b=16", "+kind_b=open"]


# ----------------------------------------------------------------------------
# RTL read by the other tools
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("top", ["cerd2d_rx", "cerd2d_tx"])
def test_rtl_lint_clean(top):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top]
                          + training.rtl_sources(), capture_output=True, text=True)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


@pytest.mark.parametrize("top", ["cerd2d_rx", "cerd2d_tx"])
def test_rtl_read_by_yosys(top):
    sources = " ".join(training.rtl_sources())
    done = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources}; hierarchy -check -top {top}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Trace file of a training run
# ----------------------------------------------------------------------------

def trace_text():
    lines = ["# sweep lane code pass, then chosen lane code in_use"]
    for lane in range(LANES):
        for code in range(64):
            lines.append(f"sweep {lane} {code} {int(10 <= code <= 40 + lane)}")
    for lane in range(LANES):
        lines.append(f"chosen {lane} {25 + lane // 2} {int(lane != 17)}")
    return "\n".join(lines) + "\n"


def test_trace_read(tmp_path):
    import traceplot
    path = tmp_path / "trace.txt"
    path.write_text(trace_text())
    passing, chosen, in_use = traceplot.read_trace(path)
    assert passing.shape == (LANES, 64)
    assert passing[3, 9] == 0 and passing[3, 10] == 1 and passing[3, 43] == 1 and passing[3, 44] == 0
    assert chosen[17] == 33 and not in_use[17] and in_use[0]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("sweep 4 20 1", "sweep 4 20 2"),
    lambda text: text.replace("sweep 4 20 1\n", ""),
    lambda text: text.replace("chosen 5 27 1\n", ""),
])
def test_trace_garbled(tmp_path, change):
    import traceplot
    path = tmp_path / "trace.txt"
    path.write_text(change(trace_text()))
    with pytest.raises(training.TrainingError):
        traceplot.read_trace(path)
