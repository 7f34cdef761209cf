# ----------------------------------------------------------------------------
# model.py  Model bench: block benches, training, eye and margin
# ----------------------------------------------------------------------------
"""Runs the block benches at the corner that signoff gives, writes the
model's parameter file, finds the worst aggressor shifts on the model, trains
the logic on it, and prints the model's timing margin after deskew."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SOURCES = ["cerd2d_model_pkg.sv", "cerd2d_eye_pkg.sv", "margin_top.sv"]

TRAINING_SEED = 1
FAILED_LANE   = 7

EYE_FIGURES = ("aggressor_shift_a", "aggressor_shift_b", "aggressor_height_shift_a",
               "aggressor_height_shift_b", "eye_width_ui", "eye_left_ps", "eye_right_ps",
               "eye_height_mv", "tail_multiple")
MARGIN_FIGURES = ("margin_ui", "margin_even_ui", "margin_odd_ui", "worst_lane", "code_lane0")


class ModelError(Exception):
    """The model bench cannot give a figure."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_model(workdir):
    image = Path(workdir) / "margin.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(MODEL / name) for name in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"cannot start iverilog: {error}") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return image


def run_margin_top(workdir, params, codes=None, name="eye"):
    """Run margin_top in Icarus; returns its figures and the CPU seconds."""
    workdir = Path(workdir)
    image = compile_model(workdir)
    command = ["vvp", "-n", str(image), f"+params={params}"]
    if codes is not None:
        command.append(f"+codes={codes}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = workdir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model stopped (vvp exit {result.returncode}); see {log}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    if not re.search(r"^model run done$", result.stdout, re.MULTILINE):
        raise ModelError(f"the model run did not end; see {log}")
    names = EYE_FIGURES + (MARGIN_FIGURES if codes is not None else ())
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


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def train(params, workdir):
    try:
        import training
    except ImportError as error:
        raise ModelError(f"benches/training.py cannot be imported: {error}") from error
    if not hasattr(training, "run_training"):
        raise ModelError("benches/training.py has no run_training()")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = training.run_training(str(params), str(workdir), seed=TRAINING_SEED,
                                       failed_lane=FAILED_LANE, simulator="verilator")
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
# Model run
# ----------------------------------------------------------------------------

REQUIRED = ("corner", "header", "netlist", "vdd", "ui_ps", "period_ps", "aggressor_ui",
            "rj_rms_ps", "vt_sigma_1fin")


def run_model(env, workdir, clock=None, codes=None):
    """Block benches, eye, training and margin at the corner of env, a dict
    from modelblocks.corner_env() (None reads the SIGNOFF_* variables).

    clock and codes stand in for the clock path benches and the training
    when given (a dict as modelblocks.clock_figures returns, a codes file)."""
    if env is None:
        env = modelblocks.corner_env()
    missing = [key for key in REQUIRED if key not in env]
    if missing:
        raise ModelError(f"env lacks {', '.join(missing)}; build it with modelblocks.corner_env()")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = workdir / "model.params"
    before = resource.getrusage(resource.RUSAGE_SELF)

    # block benches, then the eye for the worst aggressor shifts
    blocks = modelblocks.run_blocks(env, workdir / "blocks", clock=clock)
    modelblocks.write_params(params, env, blocks)
    eye, _, eye_cpu = run_margin_top(workdir, params, name="eye")
    shifts = (int(eye["aggressor_shift_a"]), int(eye["aggressor_shift_b"]))
    modelblocks.write_params(params, env, blocks, shifts)

    # training on the model, then the margin of the trained lanes
    training_cpu = 0.0
    if codes is None:
        codes, _, training_cpu = train(params, workdir / "training")
    margin, text, margin_cpu = run_margin_top(workdir, params, codes, name="margin")
    after = resource.getrusage(resource.RUSAGE_SELF)

    sampler = re.search(r"^worst_sampler = (\w+)$", text, re.MULTILINE)
    result = dict(margin)
    result.update({
        "code_lane0": int(margin["code_lane0"]),
        "worst_lane": int(margin["worst_lane"]),
        "worst_sampler": sampler.group(1) if sampler else "unknown",
        "aggressor_shifts": shifts,
        "aggressor_height_shifts": (int(eye["aggressor_height_shift_a"]),
                                    int(eye["aggressor_height_shift_b"])),
        "eye_width_ui": eye["eye_width_ui"],
        "eye_height_mv": eye["eye_height_mv"],
        "params_file": str(params),
        "codes_file": str(codes),
        "blocks": blocks,
        "block_cpu_s": blocks["cpu_s"],
        "cpu_s": (blocks["cpu_s"] + eye_cpu + training_cpu + margin_cpu
                  + after.ru_utime - before.ru_utime),
    })
    return result


def main():
    env = modelblocks.corner_env()
    workdir = Path(env["dir"])
    result = run_model(env, workdir)
    blocks = result["blocks"]
    print(f"margin_ui = {result['margin_ui']:.4f}")
    print(f"margin_even_ui = {result['margin_even_ui']:.4f}")
    print(f"margin_odd_ui = {result['margin_odd_ui']:.4f}")
    print(f"code_lane0 = {result['code_lane0']}")
    print(f"worst_lane = {result['worst_lane']}")
    print(f"aggressor_shift_a = {result['aggressor_shifts'][0]}")
    print(f"aggressor_shift_b = {result['aggressor_shifts'][1]}")
    print(f"model_eye_width_ui = {result['eye_width_ui']:.4f}")
    print(f"model_eye_height_mv = {result['eye_height_mv']:.2f}")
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
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print(f"# worst sampler: {result['worst_sampler']}; height-worst aggressor shifts: "
          f"{result['aggressor_height_shifts'][0]}, {result['aggressor_height_shifts'][1]}")
    print(f"# offset: one mismatch seed ({modelblocks.OFFSET_SEED}), each of "
          f"{blocks['offset']['offset_devices']} FinFETs its own draw, sigma "
          f"{env['vt_sigma_1fin'] * 1e3:.1f} mV / sqrt(nfin); duty-cycle error: seeds "
          f"{modelblocks.DCD_SEEDS[0]} to {modelblocks.DCD_SEEDS[-1]} at code "
          f"{modelblocks.DCD_CODE}")
    print(f"# parameters: {result['params_file']}; codes: {result['codes_file']}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, modelblocks.BlockError, modelblocks.mismatch.MismatchError,
            modelblocks.lanemeas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
