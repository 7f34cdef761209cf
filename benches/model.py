# ----------------------------------------------------------------------------
# model.py  Model bench: block benches, training, eye and margin
# ----------------------------------------------------------------------------
"""Runs the block benches at the corner that signoff gives, writes the
model's parameter file, finds the worst aggressor shifts on the model, trains
the logic on it, and prints the model's timing margin after deskew, the
least over the aggressor phase, the offset sign and the skew draw."""

import csv
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks   # noqa: E402
import spicerun      # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TRAINING_SEED   = 1          # the sweep's own skew draw
SKEW_SEEDS      = tuple(range(1, 9))
WORST_PHASES    = 3          # phases of least margin that get every skew draw
FAILED_LANE     = 7
PHASE_STEPS     = 32         # aggressor phases swept over one UI
HEIGHT_PHASE_UI = 0.25       # from this aggressor delay on, the lane runs the height-worst pair
SIGNS           = ("plus", "minus")

# 0.5 ps rms on the data and 0.5 ps on the sampling clock, against the
# corner's 0.5 ps in all
RJ_BOTH_PS      = math.hypot(0.5, 0.5)

SWEEP_COLUMNS = ["aggressor_ui", "offset", "seed", "shift_a", "shift_b", "margin_ui",
                 "margin_rj707_ui", "code_lane0", "worst_lane"]

EYE_FIGURES = ("aggressor_shift_a", "aggressor_shift_b", "aggressor_height_shift_a",
               "aggressor_height_shift_b", "eye_width_ui", "eye_left_ps", "eye_right_ps",
               "eye_height_mv", "crossing_mean_ps", "eye_width_height_pair_ui",
               "crossing_mean_height_pair_ps", "tail_multiple",
               "margin_shift_plus_a", "margin_shift_plus_b", "bathtub_plus_ui",
               "margin_shift_minus_a", "margin_shift_minus_b", "bathtub_minus_ui")
MARGIN_FIGURES = ("margin_ui", "margin_even_ui", "margin_odd_ui", "worst_lane", "code_lane0")


class ModelError(Exception):
    """The model bench cannot give a figure."""


def _training():
    try:
        import training
    except ImportError as error:
        raise ModelError(f"benches/training.py cannot be imported: {error}") from error
    return training


# ----------------------------------------------------------------------------
# Eye and margin runs
# ----------------------------------------------------------------------------

def run_margin_top(workdir, params, codes=None, name="eye", offset="both",
                   simulator="verilator", every_lane=False):
    """One eye run, or a margin run when codes is given (over every lane,
    spares too, with every_lane), in the link bench's binary; returns its
    figures, its text and the CPU seconds."""
    training = _training()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if offset not in ("plus", "minus", "both"):
        raise ModelError(f"offset sign {offset!r} is not plus, minus or both")
    try:
        command, _ = training.compile_bench(workdir, simulator)
    except training.TrainingError as error:
        raise ModelError(f"no bench to run the model in: {error}") from error
    command = command + ["+case=model", f"+params={Path(params).resolve()}"]
    if codes is not None:
        command += [f"+codes={Path(codes).resolve()}", f"+offset={offset}"]
        if every_lane:
            command.append("+every_lane")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except OSError as error:
        raise ModelError(f"cannot start the model: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    log = workdir / f"{name}.log"
    log.write_text(text)
    if result.returncode != 0 or re.search(r"fatal", text, re.IGNORECASE):
        raise ModelError(f"the model stopped (exit {result.returncode}); see {log}:\n" + text[-2000:])
    if not re.search(r"^model run done$", result.stdout, re.MULTILINE):
        raise ModelError(f"the model run did not end; see {log}")
    names = MARGIN_FIGURES if codes is not None else EYE_FIGURES
    figures = read_figures(result.stdout, names, log)
    return figures, result.stdout, after.ru_utime - before.ru_utime


def read_figures(text, names, where):
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{where}: figure {name} appears {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{where}: figure {name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: figure {name} is not finite")
        figures[name] = value
    return figures


def shift_pair(figures, first, second):
    pair = (figures[first], figures[second])
    if not all(value == int(value) and 0 <= value < 127 for value in pair):
        raise ModelError(f"aggressor shifts {pair} are not two PRBS7 shifts")
    return int(pair[0]), int(pair[1])


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def train(params, workdir, offset_v=0.0, failed=(FAILED_LANE, -1), seed=TRAINING_SEED):
    """Train both dies around the model with every sampler at offset_v, the
    skews of the seed's draw and the lanes of failed open (-1 for none)."""
    training = _training()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = training.run_training(str(params), str(workdir), seed=seed,
                                       failed_lane=failed[0], second_failed_lane=failed[1],
                                       simulator="verilator", offset_v=offset_v)
    except Exception as error:
        raise ModelError(f"training failed: {type(error).__name__}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.get("status") != "LINKUP":
        raise ModelError(f"training ended in {result.get('status')}: {result.get('cause')}")
    codes = workdir / "codes.txt"
    if not codes.is_file():
        raise ModelError(f"training wrote no {codes}")
    return codes, result, after.ru_utime - before.ru_utime


def eye_and_training(env, blocks, workdir, runs, seed=TRAINING_SEED):
    """The sequence that every model point shares: the parameters with no
    shifts, the eye, then for each run (folder, pick, offset_v) the pair
    that pick takes from the eye, the parameters again with it and a
    training at offset_v. Returns the eye, one dict a run and the CPU."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = workdir / "eye.params"
    modelblocks.write_params(params, env, blocks)
    eye, _, cpu = run_margin_top(workdir, params, name="eye")
    trained = []
    for folder, pick, offset_v in runs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shifts = pick(eye)
        params = folder / "model.params"
        modelblocks.write_params(params, env, blocks, shifts)
        codes, result, training_cpu = train(params, folder / "training", offset_v, seed=seed)
        cpu += training_cpu
        trained.append({"shifts": shifts, "params_file": str(params), "codes_file": str(codes),
                        "result": result, "folder": str(folder), "offset_v": offset_v})
    return eye, trained, cpu


# ----------------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------------

def signed_offset(blocks, sign):
    offset = blocks["offset"]["offset_3sigma_v"]
    return offset if sign == "plus" else -offset


def jitter_params(source, target, rj_ps=RJ_BOTH_PS):
    """A copy of the parameter file that differs in rj_rms_ps alone."""
    lines = Path(source).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["rj_rms_ps"]]
    if len(found) != 1:
        raise ModelError(f"{source}: rj_rms_ps appears {len(found)} times")
    lines[found[0]] = re.sub(r"^(rj_rms_ps\s+)\S+$", rf"\g<1>{rj_ps:.6g}", lines[found[0]])
    if lines[found[0]].split() != ["rj_rms_ps", f"{rj_ps:.6g}"]:
        raise ModelError(f"{source}: garbled rj_rms_ps line")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def judge(entry, codes, folder):
    """Margin of one trained point, at 0.5 ps and again at 0.707 ps of
    random jitter on the same codes."""
    folder = Path(folder)
    margin, _, _ = run_margin_top(folder, entry["params_file"], codes, name="margin",
                                  offset=entry["sign"])
    stretched, _, _ = run_margin_top(folder, entry["rj707_params_file"], codes,
                                     name="margin_rj707", offset=entry["sign"])
    return margin, stretched


def phase_point(env, blocks, workdir, phase):
    """Eye at the phase, then for each offset sign the bathtub-worst pair,
    a training with every sampler at that offset (the sweep's own draw,
    TRAINING_SEED), and its margin judged at the same offset."""
    workdir = Path(workdir)
    runs = [(workdir / sign,
             lambda eye, sign=sign: shift_pair(eye, f"margin_shift_{sign}_a",
                                               f"margin_shift_{sign}_b"),
             signed_offset(blocks, sign)) for sign in SIGNS]
    eye, trained, _ = eye_and_training(dict(env, aggressor_ui=float(phase)), blocks, workdir,
                                       runs)
    entries = []
    for sign, run in zip(SIGNS, trained):
        entry = dict(run, phase_ui=float(phase), sign=sign, seed=TRAINING_SEED)
        entry["rj707_params_file"] = str(jitter_params(
            run["params_file"], Path(run["folder"]) / "model_rj707.params"))
        entry["margin"], entry["margin_rj707"] = judge(entry, run["codes_file"], run["folder"])
        entries.append(entry)
    return {"phase_ui": float(phase), "eye": eye, "entries": entries}


def skew_draw(entry, seed):
    """The same phase, sign and pair trained and judged on another skew draw."""
    folder = Path(entry["folder"]) / f"seed{seed}"
    codes, result, _ = train(entry["params_file"], folder / "training", entry["offset_v"],
                             seed=seed)
    drawn = dict(entry, seed=seed, codes_file=str(codes), result=result, folder=str(folder))
    drawn["margin"], drawn["margin_rj707"] = judge(drawn, codes, folder)
    return drawn


def margin_of(entry, key="margin"):
    figures = entry.get(key)
    value = figures.get("margin_ui") if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"point {entry.get('phase_ui')} {entry.get('sign')} seed "
                         f"{entry.get('seed')}: margin {value!r} is not a number")
    return float(value)


def worst_entry(entries, key="margin"):
    """The phase, sign and draw of least margin; a tie keeps the one found
    first."""
    if not entries:
        raise ModelError("no phase was swept")
    worst = None
    for entry in entries:
        margin = margin_of(entry, key)
        if worst is None or margin < worst[1]:
            worst = (entry, margin)
    return worst


def worst_phases(entries, count=WORST_PHASES):
    """The phases of least margin over both signs, the least first; a tie
    keeps the earlier phase, and fewer phases than count give them all."""
    least = {}
    for entry in entries:
        phase, margin = entry["phase_ui"], margin_of(entry)
        least[phase] = min(margin, least.get(phase, margin))
    if not least:
        raise ModelError("no phase was swept")
    return sorted(least, key=lambda phase: (least[phase], phase))[:count]


def sweep_phases(steps=PHASE_STEPS):
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ModelError(f"phase steps {steps!r} is not a positive count")
    return [k / steps for k in range(steps)]


def write_sweep(path, entries):
    """One row a phase, sign and skew draw, for the margin scan."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for entry in entries:
            writer.writerow([f"{entry['phase_ui']:.5f}", entry["sign"], entry["seed"],
                             entry["shifts"][0], entry["shifts"][1],
                             f"{margin_of(entry):.4f}",
                             f"{margin_of(entry, 'margin_rj707'):.4f}",
                             int(entry["margin"]["code_lane0"]),
                             int(entry["margin"]["worst_lane"])])


# ----------------------------------------------------------------------------
# Worst repair pattern
# ----------------------------------------------------------------------------

LANE_LINE = re.compile(r"^# lane (\d+) (even|odd) +code \d+ skew \S+ ps phase \S+ ps margin (\S+) UI$",
                       re.MULTILINE)


def lane_margins(text, where):
    """Each lane's margin, the worse of its two samplers, from a margin run."""
    margins = {}
    for lane, _, value in LANE_LINE.findall(text):
        try:
            margin = float(value)
        except ValueError:
            raise ModelError(f"{where}: lane {lane} margin is not a number: {value}") from None
        margins[int(lane)] = min(margin, margins.get(int(lane), margin))
    if not margins:
        raise ModelError(f"{where}: no lane margins")
    return margins


NEIGHBOUR_LINE = re.compile(r"^# lane (\d+) neighbours (-?\d+) (-?\d+)$", re.MULTILINE)


def lane_neighbours(text, where, lanes=18):
    """Each lane's two bundle neighbours from a margin run, None at an edge."""
    neighbours = {}
    for lane, first, second in NEIGHBOUR_LINE.findall(text):
        lane = int(lane)
        if lane in neighbours:
            raise ModelError(f"{where}: lane {lane}'s neighbours given twice")
        pair = tuple(None if int(x) < 0 else int(x) for x in (first, second))
        if lane >= lanes or any(x is not None and not 0 <= x < lanes for x in pair):
            raise ModelError(f"{where}: lane {lane} neighbours {pair} outside {lanes} lanes")
        neighbours[lane] = pair
    if sorted(neighbours) != list(range(lanes)):
        raise ModelError(f"{where}: neighbours of lanes {sorted(neighbours)}, expected all {lanes}")
    return neighbours


def repair_pattern(margins, neighbours, lanes=18, data_lanes=16):
    """Two failed data lanes that leave the lane of least margin, both its
    bundle neighbours and both spares in use: the two data lanes of largest
    margin apart from those. A failed lane sends nothing after link up, so
    failing a neighbour would take an aggressor off the worst lane. Lane 0
    is never opened, because it is the transistor slice and the margin run
    requires it in use."""
    if sorted(margins) != list(range(lanes)):
        raise ModelError(f"margins for lanes {sorted(margins)}, expected all {lanes}")
    if sorted(neighbours) != list(range(lanes)):
        raise ModelError(f"neighbours for lanes {sorted(neighbours)}, expected all {lanes}")
    worst = min(range(lanes), key=lambda lane: (margins[lane], lane))
    kept = {worst, *(lane for lane in neighbours[worst] if lane is not None)}
    best = sorted((lane for lane in range(1, data_lanes) if lane not in kept),
                  key=lambda lane: (-margins[lane], lane))
    return tuple(sorted(best[:2])), worst


def repair_point(entry, workdir):
    """At the sweep's worst phase, sign and draw: every lane's margin from a
    training with no failed lane on the same draw, then a training with the
    worst repair pattern failed and its margin."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params, sign, seed = entry["params_file"], entry["sign"], entry["seed"]
    codes, _, _ = train(params, workdir / "all", entry["offset_v"], failed=(-1, -1), seed=seed)
    _, text, _ = run_margin_top(workdir / "all", params, codes, name="margin", offset=sign,
                                every_lane=True)
    margins = lane_margins(text, workdir / "all" / "margin.log")
    neighbours = lane_neighbours(text, workdir / "all" / "margin.log")
    failed, worst = repair_pattern(margins, neighbours)
    codes, _, _ = train(params, workdir / "pattern", entry["offset_v"], failed=failed, seed=seed)
    margin, _, _ = run_margin_top(workdir / "pattern", params, codes, name="margin", offset=sign)
    return {"failed": failed, "worst_lane": worst, "lane_margins": margins, "margin": margin}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

REQUIRED = ("corner", "header", "netlist", "vdd", "ui_ps", "period_ps", "aggressor_ui",
            "rj_rms_ps", "vt_sigma_1fin")


def checked_env(env):
    if env is None:
        env = modelblocks.corner_env()
    missing = [key for key in REQUIRED if key not in env]
    if missing:
        raise ModelError(f"env lacks {', '.join(missing)}; build it with modelblocks.corner_env()")
    return env


def cpu_now():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sweep(env, blocks, workdir, steps=PHASE_STEPS, seeds=SKEW_SEEDS):
    """Every phase and sign on the sweep's own draw, then the other draws at
    both signs of the phases of least margin, and the repair pattern at the
    worst of them all."""
    workdir = Path(workdir)
    if TRAINING_SEED not in seeds:
        raise ModelError(f"skew seeds {seeds} leave out the sweep's own seed {TRAINING_SEED}")
    start = cpu_now()
    points = [phase_point(env, blocks, workdir / f"phase{k}", phase)
              for k, phase in enumerate(sweep_phases(steps))]
    entries = [entry for point in points for entry in point["entries"]]
    phases = worst_phases(entries)
    for entry in list(entries):
        if entry["phase_ui"] in phases:
            entries += [skew_draw(entry, seed) for seed in seeds if seed != TRAINING_SEED]
    entries.sort(key=lambda e: (e["phase_ui"], SIGNS.index(e["sign"]), e["seed"]))
    worst, margin = worst_entry(entries)
    repair = repair_point(worst, workdir / "repair")
    return {"margin_ui": margin, "worst": worst, "points": points, "entries": entries,
            "worst_phases": phases, "seeds": tuple(seeds), "repair": repair,
            "cpu_s": cpu_now() - start}


def run_model(env, workdir, clock=None, steps=PHASE_STEPS):
    """Block benches, then the margin swept over the aggressor phase and the
    skew draws at the corner of env, a dict from modelblocks.corner_env()
    (None reads the SIGNOFF_* variables). clock stands in for the clock path
    benches when given (a dict as modelblocks.clock_figures returns)."""
    env = checked_env(env)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    start = cpu_now()
    blocks = modelblocks.run_blocks(env, workdir / "blocks", clock=clock)
    result = sweep(env, blocks, workdir, steps)
    write_sweep(workdir / "sweep.csv", result["entries"])
    return dict(result, blocks=blocks, block_cpu_s=blocks["cpu_s"], sweep_cpu_s=result["cpu_s"],
                cpu_s=cpu_now() - start, sweep_file=str(workdir / "sweep.csv"))


def lane_pair(eye, aggressor_ui):
    """The pair that the transistor lane runs: aggressors delayed towards
    the eye centre close its height most, the others its width. The model's
    eye width and mean crossing for that pair go with it."""
    if aggressor_ui >= HEIGHT_PHASE_UI:
        return (shift_pair(eye, "aggressor_height_shift_a", "aggressor_height_shift_b"),
                eye["eye_width_height_pair_ui"], eye["crossing_mean_height_pair_ps"])
    return (shift_pair(eye, "aggressor_shift_a", "aggressor_shift_b"), eye["eye_width_ui"],
            eye["crossing_mean_ps"])


def sampling_phase_ps(blocks, code, crossing_mean_ps, ui_ps):
    """Lane 0's clock crossing at the sampler pins less the data's mean
    crossing at the receive pad, modulo one UI: half a UI, the clock's skew
    at the pads and the code's delay to the pins."""
    delays = blocks["clock"]["delay_ps"]
    if not 0 <= code < len(delays):
        raise ModelError(f"code {code} is outside the delay table")
    phase = ui_ps / 2 + blocks["channel"]["clock_skew_ps"] + delays[code] - crossing_mean_ps
    return phase % ui_ps


def run_lane_model(env, workdir, clock=None, offset_sign=None):
    """The model at the lane's own aggressor phase, trained with no offset
    as the transistor lane has none: lane 0's code, the pair that the lane
    runs and the model's eye width and sampling phase for it.

    With offset_sign (plus or minus) it gives instead what a recorded lane
    run with the reference moved by that 3-sigma offset needs: the
    bathtub-worst pair of the sign, lane 0's code trained at that offset and
    the reference shift. The eye width is then the width-worst pair's, which
    the lane does not run, so it is not compared."""
    env = checked_env(env)
    if offset_sign not in (None, "plus", "minus"):
        raise ModelError(f"offset sign {offset_sign!r} is not plus or minus")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_SELF)
    blocks = modelblocks.run_blocks(env, workdir / "blocks", clock=clock)
    offset = 0.0 if offset_sign is None else signed_offset(blocks, offset_sign)

    def pick(eye):
        if offset_sign is None:
            return lane_pair(eye, env["aggressor_ui"])[0]
        return shift_pair(eye, f"margin_shift_{offset_sign}_a", f"margin_shift_{offset_sign}_b")

    eye, (trained,), run_cpu = eye_and_training(env, blocks, workdir, [(workdir, pick, offset)])
    _, width, crossing = lane_pair(eye, env["aggressor_ui"])
    shifts, code = trained["shifts"], trained["result"]["codes"][0]
    after = resource.getrusage(resource.RUSAGE_SELF)
    return {"code_lane0": code, "aggressor_shifts": shifts, "eye_width_ui": width,
            "eye_height_mv": eye["eye_height_mv"], "crossing_mean_ps": crossing,
            "sampling_phase_ps": sampling_phase_ps(blocks, code, crossing, env["ui_ps"]),
            "offset_sign": offset_sign, "reference_shift_v": -offset,
            "compared": offset_sign is None,
            "blocks": blocks, "params_file": trained["params_file"],
            "codes_file": trained["codes_file"],
            "block_cpu_s": blocks["cpu_s"],
            "cpu_s": blocks["cpu_s"] + run_cpu + after.ru_utime - before.ru_utime}


def sign_mark(sign):
    return "+" if sign == "plus" else "-"


def sweep_lines(result):
    """The sweep's own figures and its tables as comments."""
    entries, worst = result["entries"], result["worst"]
    offset_mv = abs(worst["offset_v"]) * 1e3
    at_worst = {e["sign"]: e for e in entries
                if e["phase_ui"] == worst["phase_ui"] and e["seed"] == worst["seed"]}
    first_draw = [e for e in entries if e["seed"] == TRAINING_SEED]
    stretched, stretched_margin = worst_entry(entries, "margin_rj707")
    repair = result["repair"]
    lines = [f"margin_ui = {result['margin_ui']:.4f}",
             f"margin_phase_ui = {worst['phase_ui']:.5f}",
             f"margin_offset_mv = {worst['offset_v'] * 1e3:.2f}",
             f"margin_seed = {worst['seed']}",
             f"margin_even_ui = {worst['margin']['margin_even_ui']:.4f}",
             f"margin_odd_ui = {worst['margin']['margin_odd_ui']:.4f}",
             f"worst_lane = {int(worst['margin']['worst_lane'])}",
             f"aggressor_shift_a = {worst['shifts'][0]}",
             f"aggressor_shift_b = {worst['shifts'][1]}",
             f"code_lane0 = {int(worst['margin']['code_lane0'])}",
             f"margin_rj707_ui = {stretched_margin:.4f}",
             f"margin_repair_ui = {repair['margin']['margin_ui']:.4f}",
             f"repair_lane_a = {repair['failed'][0]}",
             f"repair_lane_b = {repair['failed'][1]}",
             f"repair_worst_lane = {int(repair['margin']['worst_lane'])}"]
    for sign in SIGNS:
        lines += [f"margin_{sign}_ui = {margin_of(at_worst[sign]):.4f}",
                  f"code_{sign}_lane0 = {int(at_worst[sign]['margin']['code_lane0'])}"]
    for sign in SIGNS:
        least = min(margin_of(e) for e in entries if e["sign"] == sign)
        lines.append(f"margin_{sign}_least_ui = {least:.4f}")
    lines += [f"margin_seed{TRAINING_SEED}_ui = {worst_entry(first_draw)[1]:.4f}",
              f"phase_steps = {len(result['points'])}",
              f"skew_draws = {len(result['seeds'])}",
              f"sweep_trainings = {len(entries) + 2}"]

    # ---- tables
    lines.append(f"# aggressor phase sweep, skew seed {TRAINING_SEED}: phase, then at +3 and "
                 f"-3 sigma ({offset_mv:.2f} mV) the bathtub-worst shifts, lane 0's code and "
                 f"the margin at 0.5 and {RJ_BOTH_PS:.3f} ps rms")
    for point in result["points"]:
        lines.append(f"#   {point['phase_ui']:.5f} UI  " + "  ".join(
            f"{sign_mark(e['sign'])}: {e['shifts'][0]:3d} {e['shifts'][1]:3d} "
            f"code {int(e['margin']['code_lane0']):2d} margin {margin_of(e):.4f} "
            f"{margin_of(e, 'margin_rj707'):.4f}" for e in point["entries"]))
    seeds = result["seeds"]
    lines.append(f"# skew draws at the {len(result['worst_phases'])} phases of least margin: "
                 f"phase and sign, then the margin and lane 0's code for seeds "
                 f"{seeds[0]} to {seeds[-1]}")
    for phase in sorted(result["worst_phases"]):
        for sign in SIGNS:
            drawn = {e["seed"]: e for e in entries
                     if e["phase_ui"] == phase and e["sign"] == sign}
            lines.append(f"#   {phase:.5f} UI {sign_mark(sign)}  " + "  ".join(
                f"{margin_of(drawn[seed]):.4f} ({int(drawn[seed]['margin']['code_lane0'])})"
                for seed in seeds))
    lines += [f"# worst: aggressors at {worst['phase_ui']:.5f} UI, offset {worst['sign']} "
              f"3 sigma, skew seed {worst['seed']}, run folder {worst['folder']}",
              f"# worst at {RJ_BOTH_PS:.3f} ps rms: {stretched['phase_ui']:.5f} UI, offset "
              f"{stretched['sign']} 3 sigma, skew seed {stretched['seed']}"]
    return lines


def main():
    env = modelblocks.corner_env()
    workdir = Path(env["dir"])
    result = run_model(env, workdir)
    blocks = result["blocks"]
    lines = sweep_lines(result)
    eye = result["points"][0]["eye"]
    lines += [f"model_eye_width_ui = {eye['eye_width_ui']:.4f}",
              f"model_eye_height_mv = {eye['eye_height_mv']:.2f}",
              f"swing_mv = {blocks['channel']['swing_v'] * 1e3:.2f}",
              f"low_mv = {blocks['channel']['low_v'] * 1e3:.2f}",
              f"driver_code = {blocks['driver']['code']}",
              f"driver_half_code = {blocks['driver']['half_code']}",
              f"driver_line_code = {blocks['driver']['line_code']}",
              f"driver_low_mv = {blocks['driver']['low_v'] * 1e3:.2f}",
              f"driver_pulldown_ohm = {blocks['driver']['pulldown_ohm']:.2f}",
              f"driver_pullup_ohm = {blocks['driver']['pullup_ohm']:.2f}",
              f"channel_dc_ohm = {blocks['driver']['channel_ohm']:.3f}",
              f"driver_edge_ps = {blocks['channel']['edge_ps']:.2f}",
              f"driver_slope_mv_ps = {blocks['channel']['driver_slope_v_ps'] * 1e3:.2f}",
              f"aggressor_slope_mv_ps = {blocks['channel']['aggressor_slope_v_ps'] * 1e3:.2f}",
              f"aggressor_tau_ps = {blocks['channel']['aggressor_tau_ps']:.3f}",
              f"clock_skew_ps = {blocks['channel']['clock_skew_ps']:.2f}",
              f"aperture_ps = {blocks['aperture']['aperture_ps']:.2f}",
              f"aperture_split_ps = {blocks['aperture']['aperture_split_ps']:.2f}",
              f"aperture_width_ps = {blocks['aperture']['aperture_width_ps']:.2f}",
              f"latch_swing_v = {blocks['latch']['latch_swing_v']:.4f}",
              f"offset_3sigma_mv = {blocks['offset']['offset_3sigma_v'] * 1e3:.2f}",
              f"offset_samplers = {len(blocks['offset']['offsets_v'])}",
              f"dcd_3sigma_ps = {blocks['clock']['dcd_3sigma_ps']:.3f}",
              f"selector_swing_v = {blocks['selector']['selector_swing_v']:.4f}",
              f"selector_current_ma = {blocks['selector']['selector_current_a'] * 1e3:.3f}"]
    for name in ("driver", "channel", "aperture", "latch", "offset", "clock", "selector"):
        lines.append(f"{name}_cpu_s = {blocks[name]['cpu_s']:.1f}")
    lines += [f"block_cpu_s = {result['block_cpu_s']:.1f}",
              f"sweep_cpu_s = {result['sweep_cpu_s']:.1f}",
              f"cpu_s = {result['cpu_s']:.1f}",
              f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}",
              f"# sweep table {result['sweep_file']}",
              f"# offset: one mismatch seed ({modelblocks.OFFSET_SEED}), each of "
              f"{blocks['offset']['offset_devices']} FinFETs its own draw, sigma "
              f"{env['vt_sigma_1fin'] * 1e3:.1f} mV / sqrt(nfin); duty-cycle error: seeds "
              f"{modelblocks.DCD_SEEDS[0]} to {modelblocks.DCD_SEEDS[-1]} at code "
              f"{modelblocks.DCD_CODE}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, modelblocks.BlockError, modelblocks.mismatch.MismatchError,
            modelblocks.lanemeas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
