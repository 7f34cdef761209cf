# ----------------------------------------------------------------------------
# model.py  Model bench: block benches, training, eye and margin
# ----------------------------------------------------------------------------
"""Runs the block benches at the corner that signoff gives, writes the
model's parameter file, finds the worst aggressor shifts on the model, trains
the logic on it, and prints the model's timing margin after deskew."""

import csv
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TRAINING_SEED   = 1
FAILED_LANE     = 7
PHASE_STEPS     = 8          # aggressor phases swept over one UI
HEIGHT_PHASE_UI = 0.25       # from this aggressor delay on, the lane runs the height-worst pair
SIGNS           = ("plus", "minus")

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

def train(params, workdir, offset_v=0.0, failed=(FAILED_LANE, -1)):
    """Train both dies around the model with every sampler at offset_v and
    the lanes of failed open (-1 for none)."""
    training = _training()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = training.run_training(str(params), str(workdir), seed=TRAINING_SEED,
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


# ----------------------------------------------------------------------------
# One aggressor phase
# ----------------------------------------------------------------------------

def phase_point(env, blocks, workdir, phase):
    """Eye at the phase, then for each offset sign the bathtub-worst pair,
    a training with every sampler at that offset, and its margin judged at
    the same offset."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    at_phase = dict(env, aggressor_ui=float(phase))
    params = workdir / "eye.params"
    modelblocks.write_params(params, at_phase, blocks)
    eye, _, cpu = run_margin_top(workdir, params, name="eye")
    offset = blocks["offset"]["offset_3sigma_v"]
    point = {"phase_ui": float(phase), "eye": eye}
    for sign in SIGNS:
        shifts = shift_pair(eye, f"margin_shift_{sign}_a", f"margin_shift_{sign}_b")
        folder = workdir / sign
        folder.mkdir(parents=True, exist_ok=True)
        signed = dict(params=folder / "model.params")
        modelblocks.write_params(signed["params"], at_phase, blocks, shifts)
        codes, _, training_cpu = train(signed["params"], folder / "training",
                                       offset if sign == "plus" else -offset)
        margin, _, margin_cpu = run_margin_top(folder, signed["params"], codes, name="margin",
                                               offset=sign)
        point[sign] = {"shifts": shifts, "margin": margin, "codes_file": str(codes),
                       "params_file": str(signed["params"]), "folder": str(folder)}
        cpu += training_cpu + margin_cpu
    point["cpu_s"] = cpu
    return point


def worst_point(points):
    """The phase and sign of least margin; a tie keeps the one found first."""
    if not points:
        raise ModelError("no phase was swept")
    worst = None
    for point in points:
        for sign in SIGNS:
            margin = point[sign]["margin"]["margin_ui"]
            if worst is None or margin < worst[2]:
                worst = (point, sign, margin)
    return worst


def sweep_phases(steps=PHASE_STEPS):
    if not isinstance(steps, int) or steps < 1:
        raise ModelError(f"phase steps {steps!r} is not a positive count")
    return [k / steps for k in range(steps)]


def write_sweep(path, points):
    """One row a phase and sign, for the margin scan."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["aggressor_ui", "offset", "shift_a", "shift_b", "margin_ui",
                         "code_lane0", "worst_lane"])
        for point in points:
            for sign in SIGNS:
                entry = point[sign]
                writer.writerow([f"{point['phase_ui']:.4f}", sign, entry["shifts"][0],
                                 entry["shifts"][1], f"{entry['margin']['margin_ui']:.4f}",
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


def repair_pattern(margins, lanes=18, data_lanes=16):
    """Two failed data lanes that leave the lane of least margin and both
    spares in use: the two data lanes of largest margin, apart from it."""
    if sorted(margins) != list(range(lanes)):
        raise ModelError(f"margins for lanes {sorted(margins)}, expected all {lanes}")
    worst = min(range(lanes), key=lambda lane: (margins[lane], lane))
    best = sorted((lane for lane in range(data_lanes) if lane != worst),
                  key=lambda lane: (-margins[lane], lane))
    return tuple(sorted(best[:2])), worst


def repair_point(point, sign, offset_v, workdir):
    """At the sweep's worst phase and sign: every lane's margin from a
    training with no failed lane, then a training with the worst repair
    pattern failed and its margin."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = point[sign]["params_file"]
    codes, _, cpu = train(params, workdir / "all", offset_v, failed=(-1, -1))
    _, text, margin_cpu = run_margin_top(workdir / "all", params, codes, name="margin", offset=sign,
                                         every_lane=True)
    margins = lane_margins(text, workdir / "all" / "margin.log")
    failed, worst = repair_pattern(margins)
    codes, _, repair_cpu = train(params, workdir / "pattern", offset_v, failed=failed)
    margin, _, pattern_cpu = run_margin_top(workdir / "pattern", params, codes, name="margin",
                                            offset=sign)
    return {"failed": failed, "worst_lane": worst, "lane_margins": margins,
            "margin": margin, "cpu_s": cpu + margin_cpu + repair_cpu + pattern_cpu}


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


def run_model(env, workdir, clock=None, steps=PHASE_STEPS):
    """Block benches, then the margin swept over the aggressor phase at the
    corner of env, a dict from modelblocks.corner_env() (None reads the
    SIGNOFF_* variables). clock stands in for the clock path benches when
    given (a dict as modelblocks.clock_figures returns)."""
    env = checked_env(env)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_SELF)
    blocks = modelblocks.run_blocks(env, workdir / "blocks", clock=clock)
    points = [phase_point(env, blocks, workdir / f"phase{k}", phase)
              for k, phase in enumerate(sweep_phases(steps))]
    after = resource.getrusage(resource.RUSAGE_SELF)
    write_sweep(workdir / "sweep.csv", points)
    point, sign, margin = worst_point(points)
    offset = blocks["offset"]["offset_3sigma_v"]
    repair = repair_point(point, sign, offset if sign == "plus" else -offset, workdir / "repair")
    sweep_cpu = sum(p["cpu_s"] for p in points) + repair["cpu_s"]
    return {"margin_ui": margin, "point": point, "sign": sign, "points": points,
            "repair": repair,
            "blocks": blocks, "block_cpu_s": blocks["cpu_s"], "sweep_cpu_s": sweep_cpu,
            "cpu_s": blocks["cpu_s"] + sweep_cpu + after.ru_utime - before.ru_utime,
            "sweep_file": str(workdir / "sweep.csv")}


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
    params = workdir / "eye.params"
    modelblocks.write_params(params, env, blocks)
    eye, _, eye_cpu = run_margin_top(workdir, params, name="eye")
    shifts, width, crossing = lane_pair(eye, env["aggressor_ui"])
    offset = 0.0
    if offset_sign is not None:
        shifts = shift_pair(eye, f"margin_shift_{offset_sign}_a", f"margin_shift_{offset_sign}_b")
        offset = blocks["offset"]["offset_3sigma_v"] * (1 if offset_sign == "plus" else -1)
    params = workdir / "model.params"
    modelblocks.write_params(params, env, blocks, shifts)
    codes, result, training_cpu = train(params, workdir / "training", offset)
    code = result["codes"][0]
    after = resource.getrusage(resource.RUSAGE_SELF)
    return {"code_lane0": code, "aggressor_shifts": shifts, "eye_width_ui": width,
            "eye_height_mv": eye["eye_height_mv"], "crossing_mean_ps": crossing,
            "sampling_phase_ps": sampling_phase_ps(blocks, code, crossing, env["ui_ps"]),
            "offset_sign": offset_sign, "reference_shift_v": -offset,
            "compared": offset_sign is None,
            "blocks": blocks, "params_file": str(params), "codes_file": str(codes),
            "block_cpu_s": blocks["cpu_s"],
            "cpu_s": (blocks["cpu_s"] + eye_cpu + training_cpu
                      + after.ru_utime - before.ru_utime)}


def main():
    env = modelblocks.corner_env()
    workdir = Path(env["dir"])
    result = run_model(env, workdir)
    blocks = result["blocks"]
    point, sign = result["point"], result["sign"]
    worst = point[sign]
    print(f"margin_ui = {result['margin_ui']:.4f}")
    print(f"margin_phase_ui = {point['phase_ui']:.4f}")
    print(f"margin_offset_mv = {(1 if sign == 'plus' else -1) * blocks['offset']['offset_3sigma_v'] * 1e3:.2f}")
    print(f"margin_even_ui = {worst['margin']['margin_even_ui']:.4f}")
    print(f"margin_odd_ui = {worst['margin']['margin_odd_ui']:.4f}")
    print(f"worst_lane = {int(worst['margin']['worst_lane'])}")
    print(f"aggressor_shift_a = {worst['shifts'][0]}")
    print(f"aggressor_shift_b = {worst['shifts'][1]}")
    repair = result["repair"]
    print(f"margin_repair_ui = {repair['margin']['margin_ui']:.4f}")
    print(f"repair_lane_a = {repair['failed'][0]}")
    print(f"repair_lane_b = {repair['failed'][1]}")
    print(f"repair_worst_lane = {int(repair['margin']['worst_lane'])}")
    for each in SIGNS:
        print(f"margin_{each}_ui = {point[each]['margin']['margin_ui']:.4f}")
        print(f"code_{each}_lane0 = {int(point[each]['margin']['code_lane0'])}")
    for each in SIGNS:
        least = min(p[each]["margin"]["margin_ui"] for p in result["points"])
        print(f"margin_{each}_least_ui = {least:.4f}")
    print(f"phase_steps = {len(result['points'])}")
    eye = result["points"][0]["eye"]
    print(f"model_eye_width_ui = {eye['eye_width_ui']:.4f}")
    print(f"model_eye_height_mv = {eye['eye_height_mv']:.2f}")
    print(f"swing_mv = {blocks['channel']['swing_v'] * 1e3:.2f}")
    print(f"low_mv = {blocks['channel']['low_v'] * 1e3:.2f}")
    print(f"driver_code = {blocks['driver']['code']}")
    print(f"driver_half_code = {blocks['driver']['half_code']}")
    print(f"driver_line_code = {blocks['driver']['line_code']}")
    print(f"driver_low_mv = {blocks['driver']['low_v'] * 1e3:.2f}")
    print(f"driver_pulldown_ohm = {blocks['driver']['pulldown_ohm']:.2f}")
    print(f"driver_pullup_ohm = {blocks['driver']['pullup_ohm']:.2f}")
    print(f"channel_dc_ohm = {blocks['driver']['channel_ohm']:.3f}")
    print(f"driver_edge_ps = {blocks['channel']['edge_ps']:.2f}")
    print(f"clock_skew_ps = {blocks['channel']['clock_skew_ps']:.2f}")
    print(f"aperture_ps = {blocks['aperture']['aperture_ps']:.2f}")
    print(f"aperture_split_ps = {blocks['aperture']['aperture_split_ps']:.2f}")
    print(f"aperture_width_ps = {blocks['aperture']['aperture_width_ps']:.2f}")
    print(f"latch_swing_v = {blocks['latch']['latch_swing_v']:.4f}")
    print(f"offset_3sigma_mv = {blocks['offset']['offset_3sigma_v'] * 1e3:.2f}")
    print(f"offset_samplers = {len(blocks['offset']['offsets_v'])}")
    print(f"dcd_3sigma_ps = {blocks['clock']['dcd_3sigma_ps']:.3f}")
    print(f"selector_swing_v = {blocks['selector']['selector_swing_v']:.4f}")
    print(f"selector_current_ma = {blocks['selector']['selector_current_a'] * 1e3:.3f}")
    for name in ("driver", "channel", "aperture", "latch", "offset", "clock", "selector"):
        print(f"{name}_cpu_s = {blocks[name]['cpu_s']:.1f}")
    print(f"block_cpu_s = {result['block_cpu_s']:.1f}")
    print(f"sweep_cpu_s = {result['sweep_cpu_s']:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print("# aggressor phase sweep: phase, then for +3 and -3 sigma the bathtub-worst "
          "shifts, lane 0's code and the margin")
    for each in result["points"]:
        print(f"#   {each['phase_ui']:.3f} UI  "
              + "  ".join(f"{'+' if s == 'plus' else '-'}: {each[s]['shifts'][0]:3d} "
                          f"{each[s]['shifts'][1]:3d} code {int(each[s]['margin']['code_lane0']):2d} "
                          f"margin {each[s]['margin']['margin_ui']:.4f}" for s in SIGNS))
    print(f"# worst: aggressors at {point['phase_ui']:.3f} UI, offset {sign} 3 sigma, "
          f"run folder {worst['folder']}; sweep table {result['sweep_file']}")
    print(f"# offset: one mismatch seed ({modelblocks.OFFSET_SEED}), each of "
          f"{blocks['offset']['offset_devices']} FinFETs its own draw, sigma "
          f"{env['vt_sigma_1fin'] * 1e3:.1f} mV / sqrt(nfin); duty-cycle error: seeds "
          f"{modelblocks.DCD_SEEDS[0]} to {modelblocks.DCD_SEEDS[-1]} at code "
          f"{modelblocks.DCD_CODE}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, modelblocks.BlockError, modelblocks.mismatch.MismatchError,
            modelblocks.lanemeas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
