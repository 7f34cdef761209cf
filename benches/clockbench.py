# ----------------------------------------------------------------------------
# clockbench.py  Clock path decks: code table and duty-cycle error
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas   # noqa: E402
import mismatch   # noqa: E402
import smooth     # noqa: E402
import spicerun   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

IBIAS_A      = 50e-6     # bench bias current into biasgen
DATA_HIGH_V  = 0.10      # sampler data input above the reference
THERM_LINES  = 63        # deskew chain's thermometer lines, one a code step
CODE_EDGE_PS = 10.0      # thermometer line edge, 0 to 100 % of a ramp
MAX_STEP_PS  = 1.0
# The duty-cycle runs take 2 ps: in a trial at tt it gave the same error
# within 0.001 ps as 1 ps, in two thirds of the CPU. The code table keeps 1 ps,
# where 2 ps moved the delays by up to 0.4 ps (steps by 0.06 ps) at tt.
DCD_MAX_STEP_PS = 2.0

# Odd harmonics of the open-circuit clock at the channel's receive end, as
# (amplitude in vdd, phase in degrees against the fundamental's rising zero),
# from the 6 mm channel driven rail to rail through 50 ohm with 12 ps edges
HARMONICS    = {1: (0.4131, 0.0), 3: (0.0577, 38.6), 5: (0.0100, 80.3)}

# Code table: code 0 from the start, then one code every `dwell` periods.
# The edge read for each code reaches the pads TAIL_PS before the next
# change, which leaves it time to pass the loaded stages. The deskew bench
# and the model read the same table.
TABLE_START  = 8         # periods before the pad edge read for code 1
TABLE_DWELL  = 3         # periods a code
TAIL_PS      = 140.0

# Duty-cycle error. After the start and after every code change the clock's
# common mode rings through the nine AC-coupled tail-less stages for several
# nanoseconds, and the duty cycle with it. Each code is held as long as the
# sign-off time of the 30-seed loop allows, and the spread of its last
# periods is reported as the drift of the reading.
DCD_FIRST    = 26        # periods of the first code, from the start
DCD_LATER    = 9         # periods of each later code
DCD_READ     = 2         # periods averaged at the end of each code
DCD_SPAN     = 4         # periods whose spread is the drift
DCD_DRIFT_PS = 1.0       # a reading that drifts more than this has no meaning

# Stage outputs along the path, in order, as differential pairs
STAGES = ([("crxpadp", "crxpadn"), ("xpath.rx", "xpath.rxb"),
           ("xpath.spine", "xpath.spineb")]
          + [(f"xpath.xdsk.out{k}", f"xpath.xdsk.out{k}b") for k in range(1, 9)]
          + [("ck", "ckb")])
LAST_LOADED  = 10        # index of the last loaded deskew stage in STAGES

CORNER_TEXT = ("CORNER", "PROCESS", "DIR", "HEADER", "NETLIST")
CORNER_NUMBERS = ("VDD", "TEMP", "RES_SCALE", "CAP_SCALE", "WIRE_CAP", "WIRE_SCALE",
                  "VT_SIGMA_1FIN", "RJ_RMS_PS", "RATE_GBPS", "AGGRESSOR_UI")

DONE = "clock path transient done"


class ClockError(Exception):
    """A clock path run that did not end or cannot be read."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_env(environ=None):
    """The corner that signoff gives, from the SIGNOFF_* variables."""
    environ = os.environ if environ is None else environ
    env = {}
    for name in CORNER_TEXT:
        value = environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise ClockError(f"SIGNOFF_{name} is not set; run the bench through signoff")
        env[name.lower()] = value
    for name in CORNER_NUMBERS:
        value = environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise ClockError(f"SIGNOFF_{name} is not set; run the bench through signoff")
        try:
            number = float(value)
        except ValueError:
            raise ClockError(f"SIGNOFF_{name} is not a number: '{value}'") from None
        if not math.isfinite(number):
            raise ClockError(f"SIGNOFF_{name} is not finite: '{value}'")
        env[name.lower()] = number
    for name in ("vdd", "rate_gbps"):
        if env[name] <= 0:
            raise ClockError(f"SIGNOFF_{name.upper()} must be positive")
    if env["vt_sigma_1fin"] < 0:
        raise ClockError("SIGNOFF_VT_SIGMA_1FIN must not be negative")
    env["seed"] = environ.get("SIGNOFF_SEED", "")
    for path in (env["header"], env["netlist"]):
        if not os.path.isfile(path):
            raise ClockError(f"{path}: no such file")
    env["period_ps"] = 2e3 / env["rate_gbps"]
    return env


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def clock_source(env, name, node, sign):
    """Pad clock through 50 ohm, as the 6 mm channel delivers it.

    Each odd harmonic starts at a zero crossing of its own, at half its
    amplitude for its first half cycle, so the coupling capacitors of the
    path take no charge offset at the start.
    """
    vdd = env["vdd"]
    period = env["period_ps"]
    lines = []
    node_from = "0"
    for order, (amplitude, phase) in sorted(HARMONICS.items()):
        cycle = period / order
        first = ((-phase / 360.0) % 1.0) * cycle
        for half, (delay, turn) in enumerate(((first, 0), (first + cycle / 2, 180))):
            node_to = f"{name}_h{order}{half}"
            offset = vdd / 2 if node_from == "0" else 0.0
            lines.append(f"V{name}_h{order}{half} {node_to} {node_from} "
                         f"SIN({offset:.4f} {sign * amplitude * vdd / 2:.5f} "
                         f"{order / period * 1e12:.6e} {delay:.3f}p 0 {turn})")
            node_from = node_to
    lines.append(f"R{name} {node_from} {node} 50")
    return lines


def code_sources(env, schedule):
    """Thermometer lines of the deskew chain for a code schedule.

    schedule is a list of (time_ps, code), the first at time 0. Line k is
    at vdd while the code is k or more, and moves at each change with the
    midpoint and 10-90 % time of a 10 ps ramp, as the decoder's output
    would. Each is a smooth source, which sets no breakpoints.
    """
    vdd = env["vdd"]
    tau = smooth.tau_same_1090(CODE_EDGE_PS) * 1e-12
    lines = []
    for line in range(1, THERM_LINES + 1):
        levels = [vdd if code >= line else 0.0 for _, code in schedule]
        times = [time * 1e-12 for time, _ in schedule]
        try:
            changes = smooth.steps(levels[1:], times[1:], levels[0], CODE_EDGE_PS * 1e-12)
        except smooth.SourceError as error:
            raise ClockError(f"code schedule: {error}") from error
        lines += smooth.source(f"therm{line}", f"therm{line}", "0", levels[0], changes, tau)
    return lines


def latch_cells():
    """{role: cell} of the master and slave latch in spice/cmlsamp.sp."""
    source = (ROOT / "spice" / "cmlsamp.sp").read_text()
    cells = {}
    for role in ("master", "slave"):
        found = re.findall(rf"^X{role}\b[^\n]*$", source, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ClockError("spice/cmlsamp.sp: expected one master and one slave latch")
        cells[role] = found[0].split()[-1]
    return cells


def subckt_block(text, name, where):
    """The .subckt name ... .ends block of text, and its span."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise ClockError(f"{where}: no {name} subckt")
    return found.group(0), found.span()


def renamed(block, old, new):
    """A subckt block with its .subckt and .ends names changed."""
    copy = re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", block,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", copy,
                  flags=re.MULTILINE | re.IGNORECASE)


def sampler_copies(netlist_text, names, where="netlist"):
    """Samplers of spice/cmlsamp.sp that each carry their own mismatch draw.

    A subckt is shared by its instances, so sampler name becomes
    cmlsamp_{name} and its master and slave latches become renamed copies
    of their cells, {cell}_{name}_{role}. Returns, for each name, the
    sampler's text and its latches as (role, cell, text)."""
    body, _ = subckt_block((ROOT / "spice" / "cmlsamp.sp").read_text(), "cmlsamp",
                           "spice/cmlsamp.sp")
    cells = latch_cells()
    latches = {cell: subckt_block(netlist_text, cell, where)[0] for cell in cells.values()}
    copies = []
    for name in names:
        sampler = renamed(body, "cmlsamp", f"cmlsamp_{name}")
        own = []
        for role, cell in cells.items():
            sampler, count = re.subn(rf"^(X{role}\b.*\s){re.escape(cell)}\s*$",
                                     rf"\g<1>{cell}_{name}_{role}", sampler,
                                     flags=re.MULTILINE | re.IGNORECASE)
            if count != 1:
                raise ClockError("spice/cmlsamp.sp: expected one master and one slave latch")
            own.append((role, cell, renamed(latches[cell], cell, f"{cell}_{name}_{role}")))
        copies.append((sampler, own))
    return copies


def sampler_text(env):
    """The even and odd samplers of the clock decks."""
    copies = sampler_copies(Path(env["netlist"]).read_text(), ("even", "odd"), env["netlist"])
    return "\n".join(sampler for sampler, _ in copies)


def cell_text(env):
    """The corner's leaf cells, each latch cell replaced by its renamed
    copies for the latches of the even and odd samplers."""
    text = Path(env["netlist"]).read_text()
    copies = sampler_copies(text, ("even", "odd"), env["netlist"])
    for cell in sorted(set(latch_cells().values())):
        _, (start, end) = subckt_block(text, cell, env["netlist"])
        own = "".join(latch for _, latches in copies
                      for _, name, latch in latches if name == cell)
        text = text[:start] + own + text[end:]
    return text


def deck(env, schedule, stop_ps, netlist_file, stages, datafile, title,
         max_step_ps=MAX_STEP_PS):
    """The clock path from its pads to the samplers' clock pins.

    The samplers sit on a quiet line above the reference, so each latch
    holds one state while its clock inputs load the pins.
    """
    vdd = env["vdd"]
    lines = [f"cerd2d clock path, {title}, corner {env['corner']}",
             f".include {env['header']}",
             f".include {netlist_file}",
             f".include {ROOT / 'spice' / 'wires.sp'}",
             f".include {ROOT / 'spice' / 'clockpath.sp'}",
             f".include {ROOT / 'channel' / 'pads.sp'}",
             sampler_text(env),
             "* supplies and bias",
             "Vpath vddpath 0 {vdd}",
             "Vsamp vddsamp 0 {vdd}",
             f"Ibias vddpath ibias {IBIAS_A}",
             "",
             "* forwarded clock at the pads"]
    lines += clock_source(env, "srcp", "crxpadp", 1)
    lines += clock_source(env, "srcn", "crxpadn", -1)
    lines += ["Xpadp crxpadp chanpad", "Xpadn crxpadn chanpad", "", "* deskew code"]
    lines += code_sources(env, schedule)
    lines += ["",
              "* clock path and samplers",
              "Xpath vddpath 0 ibias crxpadp crxpadn "
              + " ".join(f"therm{line}" for line in range(1, THERM_LINES + 1))
              + " ck ckb vcm vlatch clockchain",
              f"Vline line_src 0 {0.75 * vdd + DATA_HIGH_V:.4f}",
              "Rline line_src line 50",
              f"Vref vref_src 0 {0.75 * vdd:.4f}",
              "Rref vref_src vref 1k",
              "Cref vref 0 1p",
              "Xeven vddsamp 0 vlatch line vref ck ckb qe qeb cmlsamp_even",
              "Xodd vddsamp 0 vlatch line vref ckb ck qo qob cmlsamp_odd",
              ""]
    names = [f"stage{index}" for index in stages]
    # A 1 Gohm shunt on every node draws under 1 nA, against the 50 uA bias
    # current. It came in for the decoder's stacked nodes, which floated at
    # -40 C. Without the decoder the deskew decks solved at ss_cold and
    # ff_cold with no shunt, but the mismatch seeds were not tried so, and the
    # shunt stays.
    lines += [".option rshunt=1e9",
              f".tran 1p {stop_ps:.1f}p 0 {max_step_ps}p",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(f"v({node})" for index in stages for node in STAGES[index]),
              "run"]
    lines += [f"let stage{index} = v({STAGES[index][0]}) - v({STAGES[index][1]})"
              for index in stages]
    vectors = list(names)
    if len(STAGES) - 1 in stages:
        lines += ["let ckp = v(ck)", "let ckn = v(ckb)"]
        vectors += ["ckp", "ckn"]
    lines += [f"wrdata {datafile} " + " ".join(vectors),
              f"echo {DONE}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_log(text, where="log"):
    """Fail unless the log reached its end and shows no abort."""
    spicerun.check_log(text, DONE, where, ClockError)


def run_deck(workdir, name, text):
    """Run one deck in workdir; returns the CPU seconds that ngspice took."""
    return spicerun.run_text(workdir, name, text, DONE, ClockError)[1]


def load(workdir, datafile, vectors, stop_ps):
    """Waveforms of a finished run, which must cover the whole transient."""
    try:
        data = lanemeas.read_wrdata(str(Path(workdir) / datafile), vectors)
    except lanemeas.MeasureError as error:
        raise ClockError(str(error)) from None
    if data["time"][-1] < stop_ps * 1e-12 * (1 - 1e-6):
        raise ClockError(f"{datafile}: transient stopped at {data['time'][-1]:.4e} s "
                         f"of {stop_ps * 1e-12:.4e} s")
    return data


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def rising_and_falling(t, difference):
    """Rising and falling zero crossings of a differential waveform."""
    try:
        times, directions = lanemeas.crossings(t, difference, 0.0, t[0], t[-1])
    except lanemeas.MeasureError as error:
        raise ClockError(str(error)) from None
    return times[directions > 0], times[directions < 0]


def first_after(times, moment):
    """The first of sorted times strictly after moment, or None."""
    index = int(np.searchsorted(times, moment, side="right"))
    return float(times[index]) if index < len(times) else None


def chain(rising, t_in):
    """Follow one rising edge from the first node to the last.

    rising holds the rising crossings of each node along the path. Every
    stage delays the edge by less than one period, so the edge at each node
    is the first rising crossing after the one at the node before. Returns
    the crossing time at every node.
    """
    times = [t_in]
    for crossings in rising[1:]:
        later = first_after(crossings, times[-1])
        if later is None:
            raise ClockError(f"edge at {t_in:.4e} s is lost after node {len(times) - 1}")
        times.append(later)
    return times


def swing_around(t, plus, minus, t_edge, period):
    """Single-ended peak-to-peak swings of both pins about a rising edge
    of plus - minus at t_edge: the low half period before it and the high
    half period after it, and the reverse for minus."""
    before = (t >= t_edge - period / 2) & (t <= t_edge)
    after = (t >= t_edge) & (t <= t_edge + period / 2)
    if t_edge - period / 2 < t[0] or t_edge + period / 2 > t[-1] or not (
            before.any() and after.any()):
        raise ClockError(f"no full period of the clock pins about {t_edge:.4e} s")
    swing_plus = float(plus[after].max() - plus[before].min())
    swing_minus = float(minus[before].max() - minus[after].min())
    return min(swing_plus, swing_minus)


def table_from(data, schedule, period_ps, dwell=TABLE_DWELL):
    """Delay and swing at each code of a stepped run.

    For each code the edge read is the first rising pad crossing after the
    code changed and dwell periods less TAIL_PS have passed. It must clear
    the last loaded stage before the next change, or the window is too
    short for the corner.
    """
    t = data["time"]
    period = period_ps * 1e-12
    lead = (dwell * period_ps - TAIL_PS) * 1e-12
    rising = [rising_and_falling(t, data[f"stage{k}"])[0] for k in range(len(STAGES))]
    delays, swings = [], []
    for index, (start, code) in enumerate(schedule):
        start_s = start * 1e-12
        end_s = (schedule[index + 1][0] * 1e-12 if index + 1 < len(schedule)
                 else start_s + dwell * period)
        t_in = first_after(rising[0], start_s + lead)
        if t_in is None or t_in >= end_s:
            raise ClockError(f"code {code}: no pad edge in its window")
        times = chain(rising, t_in)
        if times[LAST_LOADED] >= end_s:
            raise ClockError(f"code {code}: the edge leaves the last loaded stage "
                             f"{(times[LAST_LOADED] - end_s) * 1e12:.1f} ps after the "
                             f"next code change")
        delays.append((times[-1] - t_in) * 1e12)
        swings.append(swing_around(t, data["ckp"], data["ckn"], times[-1], period))
    return delays, swings


def duty_errors_from(t, difference, windows, period_ps, read=DCD_READ, span=DCD_SPAN):
    """Duty-cycle error at each window's end, in ps, and its drift.

    For each rising crossing whose next falling crossing lies in the window,
    the high time less half a period. The figure is the mean over the last
    `read` periods, positive for a long high; the drift is the spread of the
    last `span` periods.
    """
    rising, falling = rising_and_falling(t, difference)
    errors, drifts = [], []
    for start, end in windows:
        start_s, end_s = start * 1e-12, end * 1e-12
        highs = []
        for t_rise in rising[(rising >= start_s) & (rising < end_s)]:
            t_fall = first_after(falling, t_rise)
            if t_fall is not None and t_fall < end_s:
                highs.append(t_fall - t_rise)
        needed = max(read, span)
        if len(highs) < needed:
            raise ClockError(f"window {start:.0f}-{end:.0f} ps holds {len(highs)} clock "
                             f"periods, {needed} needed")
        highs = np.array(highs[-needed:]) * 1e12 - period_ps / 2
        if np.any(np.abs(highs) > period_ps / 4):
            raise ClockError(f"window {start:.0f}-{end:.0f} ps: high times off by {highs} ps "
                             f"from half the {period_ps:.1f} ps period")
        errors.append(float(np.mean(highs[-read:])))
        drifts.append(float(np.ptp(highs[-span:])))
    return errors, drifts


def dcd_3sigma(values):
    """The larger of |mean + 3 sigma| and |mean - 3 sigma| (sample sigma)."""
    sample = np.asarray(values, dtype=float)
    if sample.ndim != 1 or sample.size < 2:
        raise ClockError("a 3-sigma figure needs at least two values")
    if not np.all(np.isfinite(sample)):
        raise ClockError("duty-cycle errors hold NaN or infinite values")
    mean = float(np.mean(sample))
    sigma = float(np.std(sample, ddof=1))
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def worst(figures):
    """The key of the largest figure, and the figure."""
    if not figures:
        raise ClockError("no figures to pick the worst from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

@dataclass
class CodeTable:
    delay_ps: list
    swing_v:  list
    cpu_s:    float


def table_schedule(period_ps, dwell=TABLE_DWELL):
    """Code changes of the table, each a whole number of periods before the
    pad edge that is read for it, with code 0's window inside the run."""
    lead = dwell * period_ps - TAIL_PS
    start = max(TABLE_START, math.ceil((dwell * period_ps + lead) / period_ps))
    first = start * period_ps - lead
    return [(0.0, 0)] + [(first + (code - 1) * dwell * period_ps, code)
                         for code in range(1, 64)]


def code_table(env, workdir, dwell=TABLE_DWELL):
    """Delay and clock swing at every code, from one stepped transient."""
    period = env["period_ps"]
    schedule = table_schedule(period, dwell)
    # code 0 is read like the others, one dwell after a nominal change
    windows = [(schedule[1][0] - dwell * period, 0)] + schedule[1:]
    stop = windows[-1][0] + dwell * period + period
    cells = write_cells(env, workdir, "table", None)
    text, vectors = deck(env, schedule, stop, cells, list(range(len(STAGES))),
                         "table.dat", "code table")
    cpu = run_deck(workdir, "table", text)
    data = load(workdir, "table.dat", vectors, stop)
    delays, swings = table_from(data, windows, period, dwell)
    (Path(workdir) / "table.dat").unlink()
    return CodeTable(delays, swings, cpu)


def write_cells(env, workdir, name, seed):
    """The corner's cells with renamed latches, with mismatch for a seed."""
    text = cell_text(env)
    if seed is not None:
        text, _ = mismatch.apply(text, seed, env["vt_sigma_1fin"])
    path = Path(workdir) / f"{name}_cells.spice"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def dcd_schedule(codes, period_ps):
    """Code windows of one mismatch transient, as (start_ps, end_ps, code)."""
    windows = []
    start = 0.0
    for index, code in enumerate(codes):
        length = (DCD_FIRST if index == 0 else DCD_LATER) * period_ps
        windows.append((start, start + length, code))
        start += length
    return windows


def duty_cycle_errors(env, workdir, seeds, codes, cpu=None, drift=None, report=None):
    """Duty-cycle error at the sampler pins for each code and seed.

    Each seed is one transient that steps the codes in the order given.
    Every FinFET of the clock path and of the four latches carries its own
    threshold draw. Returns {code: [dcd_ps for each seed]}. If cpu or drift
    is a list, the CPU seconds of each run, or the largest settling drift of
    each run in ps, are appended to it; report, if given, is called with the
    seed and its errors after each run. A run whose reading drifts by more
    than DCD_DRIFT_PS fails.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes) or not all(
            isinstance(code, int) and 0 <= code < 64 for code in codes):
        raise ClockError(f"codes must be distinct integers 0 to 63, got {codes}")
    period = env["period_ps"]
    windows = dcd_schedule(codes, period)
    schedule = [(start, code) for start, _, code in windows]
    stop = windows[-1][1]
    results = {code: [] for code in codes}
    for seed in seeds:
        name = f"dcd_seed{seed}"
        cells = write_cells(env, workdir, name, seed)
        text, vectors = deck(env, schedule, stop, cells, [len(STAGES) - 1],
                             f"{name}.dat", f"duty cycle, seed {seed}", DCD_MAX_STEP_PS)
        seconds = run_deck(workdir, name, text)
        if cpu is not None:
            cpu.append(seconds)
        data = load(workdir, f"{name}.dat", vectors, stop)
        errors, drifts = duty_errors_from(data["time"], data[f"stage{len(STAGES) - 1}"],
                                          [(start, end) for start, end, _ in windows],
                                          period)
        if drift is not None:
            drift.append(max(drifts))
        if max(drifts) > DCD_DRIFT_PS:
            raise ClockError(f"seed {seed}: the duty-cycle error still drifts by "
                             f"{max(drifts):.3f} ps at the end of a code")
        for code, error in zip(codes, errors):
            results[code].append(error)
        if report is not None:
            report(seed, dict(zip(codes, errors)), max(drifts))
        (Path(workdir) / f"{name}.dat").unlink()
    return results
