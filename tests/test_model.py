# ----------------------------------------------------------------------------
# test_model.py  Model eye, bathtub, margin and parameter checks
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

UI = 40.0
SWING = 0.4
LOW = 0.3
RAMP = 10.0          # a step rises linearly from -RAMP to +RAMP ps
Q_1E12 = 7.0345      # Gaussian tail multiple at 1e-12


# ----------------------------------------------------------------------------
# Synthetic parameter files
# ----------------------------------------------------------------------------

def ramp(t, half_width=RAMP):
    return min(1.0, max(0.0, (t + half_width) / (2 * half_width)))


def params_text(isi=0.0, offset=0.0, dcd=0.0, rj=0.5, aperture_width=0.0, split=0.0,
                delay=lambda code: 100.0 + code, overrides=None, drop=(), fext=None,
                fext_b=None, fall_ramp=RAMP):
    """A parameter file whose step is a clean ramp, with an optional part
    isi of it arriving one UI late and a falling ramp of its own width."""
    start, samples = -80.0, 1201
    scalars = {"format": 1, "ui_ps": UI, "vdd_v": 0.7, "vref_v": LOW + SWING / 2,
               "low_v": LOW, "swing_v": SWING, "edge_ps": 12.0, "aggressor_ui": 0.0,
               "clock_skew_ps": 0.0, "aperture_ps": 0.0, "aperture_width_ps": aperture_width,
               "aperture_split_ps": split,
               "offset_3sigma_v": offset, "dcd_3sigma_ps": dcd, "rj_rms_ps": rj,
               "ber": 1e-12, "step_ps": 1.0, "start_ps": start, "samples": samples,
               "shift_a": 0, "shift_b": 0}
    scalars.update(overrides or {})
    lines = ["# synthetic test parameters", "corner test"]
    lines += [f"{key} {value}" for key, value in scalars.items() if key not in drop]
    for k in range(samples):
        t = start + k
        step = SWING * ((1 - isi) * ramp(t) + isi * ramp(t - UI))
        fall = SWING * ((1 - isi) * ramp(t, fall_ramp) + isi * ramp(t - UI, fall_ramp))
        crosstalk = fext(t) if fext else 0.0
        other = fext_b(t) if fext_b else 0.0
        lines += [f"victim_rise {k} {step:.9e}", f"victim_fall {k} {-fall:.9e}",
                  f"fext_a {k} {crosstalk:.9e}", f"fext_b {k} {other:.9e}"]
    lines += [f"delay_ps {code} {delay(code):.6f}" for code in range(64)]
    return "\n".join(line for line in lines if not any(
        line.startswith(f"{key} ") for key in drop)) + "\n"


def codes_text(codes, skews=None, failed=7, status="LINKUP"):
    skews = skews or {}
    lines = [f"status {status}"]
    for lane in range(18):
        used = 0 if lane in (failed, 17) else 1
        lines.append(f"lane {lane} {codes.get(lane, codes['default'])} {used} "
                     f"{skews.get(lane, 0.0)}")
    return "\n".join(lines) + "\n"


def run(tmp_path, params, codes=None, offset="both"):
    (tmp_path / "test.params").write_text(params)
    codes_file = None
    if codes is not None:
        codes_file = tmp_path / "codes.txt"
        codes_file.write_text(codes)
    figures, text, _ = model.run_margin_top(tmp_path, tmp_path / "test.params", codes_file,
                                            offset=offset)
    return figures, text


def stopped(tmp_path, params, codes=None):
    with pytest.raises(model.ModelError) as caught:
        run(tmp_path, params, codes)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_clean_step_gives_open_eye(tmp_path):
    figures, _ = run(tmp_path, params_text())
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert figures["eye_height_mv"] == pytest.approx(SWING * 1e3, abs=1.0)
    assert figures["tail_multiple"] == pytest.approx(7.034, abs=0.002)


def test_one_ui_of_isi_spreads_crossings(tmp_path):
    # A quarter of the step one UI late: after two equal bits a transition
    # crosses mid-swing at +RAMP/3, after a single bit at 0.
    figures, _ = run(tmp_path, params_text(isi=0.25))
    assert figures["eye_width_ui"] == pytest.approx(1 - RAMP / 3 / UI, abs=0.002)
    assert figures["eye_left_ps"] % UI == pytest.approx(RAMP / 3, abs=0.05)


def pulse(t):
    return -0.03 * math.exp(-(t / 8.0) ** 2)


def eye_widths_by_shift(level=LOW + SWING / 2, split=0.0):
    """Eye width at a level for every shift of aggressor a, by brute force
    on the same 1 ps grid, rising crossings moved split earlier and falling
    ones later."""
    prbs = np.array([model_prbs(n) for n in range(127)])
    t = np.arange(127 * 40) * 1.0
    bit = (t // UI).astype(int)
    previous = prbs[(bit - 1) % 127]
    ramps = np.clip((t - bit * UI + RAMP) / (2 * RAMP), 0, 1)
    late = np.clip((t - (bit + 1) * UI + RAMP) / (2 * RAMP), 0, 1)
    following = prbs[(bit + 1) % 127]
    victim = LOW + SWING * (previous + (prbs[bit] - previous) * ramps
                            + (following - prbs[bit]) * late)
    crosstalk = np.zeros_like(t)
    for n in range(127):
        step = prbs[n] - prbs[n - 1]
        if step:
            crosstalk += step * -0.03 * np.exp(-(((t - n * UI) % (127 * UI) + 63 * UI)
                                                 % (127 * UI) - 63 * UI) ** 2 / 64.0)
    widths = []
    for shift in range(127):
        # aggressor bit n + shift in the victim's bit n
        above = victim + np.roll(crosstalk, -shift * 40) - level
        wrapped = np.concatenate([above, above[:1]])
        high = wrapped > 0
        edges = np.flatnonzero(high[1:] != high[:-1])
        times = edges + wrapped[edges] / (wrapped[edges] - wrapped[edges + 1])
        times = times + np.where(high[edges + 1], -split, split)
        phases = np.sort(np.mod(times, UI))
        gaps = np.diff(np.concatenate([phases, [phases[0] + UI]]))
        widths.append(gaps.max() / UI)
    return np.array(widths)


def test_worst_aggressor_shift(tmp_path):
    figures, _ = run(tmp_path, params_text(fext=pulse))
    widths = eye_widths_by_shift()
    assert figures["eye_width_ui"] < 0.95
    assert figures["eye_width_ui"] == pytest.approx(widths.min(), abs=0.003)
    assert widths[int(figures["aggressor_shift_a"])] == pytest.approx(widths.min(), abs=0.003)
    assert figures["aggressor_shift_b"] == 0


@pytest.mark.parametrize("aggressor", ["a", "b"])
def test_worst_pair_by_bathtub_at_each_offset(tmp_path, aggressor):
    # the same crosstalk on either aggressor, so the search meets the worst
    # candidate first in one order and last in the other; with a 15 mV offset
    # and a 1 ps split the worst shift differs between the signs
    offset, split = 0.015, 1.0
    quiet = {"fext": pulse} if aggressor == "a" else {"fext_b": pulse}
    figures, _ = run(tmp_path, params_text(offset=offset, split=split, **quiet))
    reach = Q_1E12 * 0.5
    for sign, level in (("plus", LOW + SWING / 2 - offset), ("minus", LOW + SWING / 2 + offset)):
        widths = eye_widths_by_shift(level, split)
        picked = (figures[f"margin_shift_{sign}_a"], figures[f"margin_shift_{sign}_b"])
        shift = picked[0] if aggressor == "a" else picked[1]
        assert picked[1 if aggressor == "a" else 0] == 0
        assert widths[int(shift)] == pytest.approx(widths.min(), abs=0.003)
        assert figures[f"bathtub_{sign}_ui"] == pytest.approx(widths.min() - 2 * reach / UI,
                                                              abs=0.003)
    assert (eye_widths_by_shift(LOW + SWING / 2 - offset, split).argmin()
            != eye_widths_by_shift(LOW + SWING / 2 + offset, split).argmin())


# ----------------------------------------------------------------------------
# Bathtub and margin
# ----------------------------------------------------------------------------

def expected_margin(phase, offset, rj, width):
    # the offset moves a rising crossing of the ramp earlier and a falling
    # one later by offset / slope
    spread = offset * 2 * RAMP / SWING
    left = spread + Q_1E12 * rj + width / 2
    right = UI - spread - Q_1E12 * rj - width / 2
    return 2 * min(phase - left, right - phase) / UI


def test_margin_known_dirac_and_sigma(tmp_path):
    # code 21: even at UI/2 + 121 - 1 = 140 ps (20 ps in its UI), odd at 22 ps
    figures, _ = run(tmp_path, params_text(offset=0.02, dcd=2.0, rj=0.5, aperture_width=1.0),
                     codes_text({"default": 21}))
    assert figures["margin_even_ui"] == pytest.approx(expected_margin(20, 0.02, 0.5, 1.0),
                                                      abs=0.002)
    assert figures["margin_odd_ui"] == pytest.approx(expected_margin(22, 0.02, 0.5, 1.0),
                                                     abs=0.002)
    assert figures["margin_ui"] == pytest.approx(figures["margin_odd_ui"], abs=1e-4)


def test_split_decision_instants_narrow_the_eye(tmp_path):
    # rising data decided 1.5 ps late, falling 1.5 ps early: the sampler sees
    # rising crossings at -1.5 ps and falling ones at +1.5 ps
    figures, text = run(tmp_path, params_text(dcd=2.0, split=1.5), codes_text({"default": 21}))
    assert "crossings 1.500 to 38.500 ps" in text
    assert figures["margin_even_ui"] == pytest.approx(2 * (20 - 1.5 - Q_1E12 * 0.5) / UI,
                                                      abs=0.002)
    figures, _ = run(tmp_path, params_text(dcd=2.0, split=1.5))
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert figures["bathtub_plus_ui"] == pytest.approx((37 - 2 * Q_1E12 * 0.5) / UI, abs=0.002)


@pytest.mark.parametrize("offset, expected", [("plus", 0.7241), ("minus", 0.6741),
                                               ("both", 0.6741)])
def test_margin_judged_at_its_own_offset_sign(tmp_path, offset, expected):
    # A falling ramp twice as slow as the rising one: 20 mV below mid-swing
    # (+3 sigma) rising crossings come 1 ps early and falling ones 2 ps late,
    # so the eye spans 2 to 39 ps; 20 mV above it spans 1 to 38 ps. Code 21
    # samples at 21 ps with no duty-cycle error.
    figures, text = run(tmp_path, params_text(offset=0.02, fall_ramp=2 * RAMP),
                        codes_text({"default": 21}), offset=offset)
    assert figures["margin_ui"] == pytest.approx(expected, abs=0.002)
    assert ("# offset +3 sigma" in text) == (offset != "minus")
    assert ("# offset -3 sigma" in text) == (offset != "plus")


def test_unknown_offset_sign_stops(tmp_path):
    (tmp_path / "test.params").write_text(params_text())
    with pytest.raises(model.ModelError, match="offset sign"):
        model.run_margin_top(tmp_path, tmp_path / "test.params", tmp_path / "codes.txt",
                             offset="zero")


def test_margin_grows_without_jitter(tmp_path):
    # no duty-cycle error: both instants at 141 ps, 21 ps into their UI
    figures, _ = run(tmp_path, params_text(rj=0.0), codes_text({"default": 21}))
    assert figures["margin_ui"] == pytest.approx(expected_margin(21, 0.0, 0.0, 0.0), abs=0.002)


@pytest.mark.parametrize("slow_lane, fast_lane", [(5, 12), (12, 5)])
def test_worst_lane_in_either_order(tmp_path, slow_lane, fast_lane):
    codes = codes_text({"default": 21}, skews={slow_lane: 3.0, fast_lane: 1.0})
    figures, _ = run(tmp_path, params_text(dcd=2.0), codes)
    assert figures["worst_lane"] == slow_lane
    assert figures["margin_ui"] == pytest.approx(expected_margin(25, 0.0, 0.5, 0.0), abs=0.002)


@pytest.mark.parametrize("code, worse", [(19, "even"), (21, "odd")])
def test_worse_sampler_in_either_order(tmp_path, code, worse):
    # code 19 puts the even instant 2 ps left of the eye centre and the odd
    # one on it, code 21 the even one on it and the odd one 2 ps right
    figures, text = run(tmp_path, params_text(dcd=2.0), codes_text({"default": code}))
    assert re.search(rf"^worst_sampler = {worse}$", text, re.MULTILINE)
    other = "odd" if worse == "even" else "even"
    assert figures[f"margin_{worse}_ui"] < figures[f"margin_{other}_ui"] - 0.05
    assert figures["margin_ui"] == pytest.approx(expected_margin(18, 0.0, 0.5, 0.0), abs=0.002)


def test_lane_zero_code_is_reported(tmp_path):
    figures, _ = run(tmp_path, params_text(), codes_text({"default": 21, 0: 33}))
    assert figures["code_lane0"] == 33


# ----------------------------------------------------------------------------
# Inputs that must stop the run
# ----------------------------------------------------------------------------

def test_missing_parameter_file_stops(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open model parameter file"):
        model.run_margin_top(tmp_path, tmp_path / "absent.params")


@pytest.mark.parametrize("change, message", [
    ({"swing_v": "0.4x"}, "is not a number"),
    ({"swing_v": "nan"}, "is not a number"),
    ({"swing_v": -0.4}, "swing_v"),
    ({"rj_rms_ps": "0.5 0.6"}, "expected 'rj_rms_ps value'"),
])
def test_garbled_value_stops(tmp_path, change, message):
    assert message in stopped(tmp_path, params_text(overrides=change))


def test_missing_key_stops(tmp_path):
    assert "no 'dcd_3sigma_ps' line" in stopped(tmp_path, params_text(drop=("dcd_3sigma_ps",)))


def test_missing_sample_stops(tmp_path):
    text = params_text().replace("victim_fall 600 ", "victim_fall_600 ")
    assert "unknown key" in stopped(tmp_path, text)
    text = "\n".join(line for line in params_text().splitlines()
                     if not line.startswith("fext_b 17 ")) + "\n"
    assert "lacks sample 17" in stopped(tmp_path, text)


def test_falling_code_table_stops(tmp_path):
    delay = lambda code: 100.0 + code - (2.0 if code == 30 else 0.0)  # noqa: E731
    assert "deskew delay falls from code 29" in stopped(tmp_path, params_text(delay=delay))


def test_failed_training_stops(tmp_path):
    message = stopped(tmp_path, params_text(),
                      codes_text({"default": 21}, status="FAIL timeout"))
    assert "did not link up" in message


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

def test_verilator_lint_is_clean():
    # two tops: lane_channel for the logic benches, margin_top for Icarus
    sources = [ROOT / "model" / name for name in ("cerd2d_model_pkg.sv", "cerd2d_eye_pkg.sv",
                                                   "cerd2d_margin_pkg.sv", "lane_channel.sv",
                                                   "margin_top.sv")]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-MULTITOP"]
                            + [str(path) for path in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Lane model seen by the logic
# ----------------------------------------------------------------------------

LANE_BENCH = """
`timescale 1ps/1ps
module lane_test;
  import cerd2d_model_pkg::*;
  logic        clk = 1'b0;
  logic [15:0] tx  = '0;
  logic [15:0] rx;
  logic [5:0]  code;
  logic [15:0] sent [0:63];
  int          words = 0;
  always #320 clk = ~clk;
  lane_channel #(.LANE(4)) dut (.clk(clk), .tx_word(tx), .code(code), .rx_word(rx));
  initial begin
    clear_knobs();
    load("PARAMS");
    code = 6'dCODE;
    lane_fault[4] = FAULT;
    repeat (WORDS) begin
      @(negedge clk);
      for (int i = 0; i < 16; i++) tx[i] = prbs7_bit(longint'(words * 16 + i));
      sent[words] = tx;
      words++;
    end
    for (int w = 0; w < 8; w++) $display("word %0d sent %h", w, sent[w]);
    $finish;
  end
  always @(posedge clk) #1 $display("received %h", rx);
endmodule
"""


def lane_run(tmp_path, fault, code=21, split=0.0, words=12, **params):
    path = tmp_path / "lane.params"
    path.write_text(params_text(split=split, **params))
    bench = tmp_path / "lane_test.sv"
    bench.write_text(LANE_BENCH.replace("PARAMS", str(path)).replace("FAULT", str(fault))
                     .replace("CODE", str(code)).replace("WORDS", str(words)))
    image = tmp_path / "lane.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "model" / "cerd2d_model_pkg.sv"),
                    str(ROOT / "model" / "lane_channel.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True)
    received = [int(word, 16) for word in re.findall(r"^received (\w+)$", result.stdout,
                                                     re.MULTILINE)]
    bits = []
    for word in received:
        bits += [(word >> i) & 1 for i in range(16)]
    return bits


def test_lane_slips_by_whole_bits(tmp_path):
    # code 21 samples 140 ps after a bit's crossing (even slots 139, odd 141
    # with no duty-cycle error), so each slot decides the bit three later
    bits = lane_run(tmp_path, 0)
    prbs = [model_prbs(n) for n in range(400)]
    # word 0 is captured at the second rising edge and decided two edges later
    for slot in range(16 * 3, 16 * 10):
        assert bits[slot] == prbs[slot - 48 + 3], slot


def test_lane_late_rising_instant_takes_the_next_rise(tmp_path):
    # code 30 puts the mean instant at 150 ps (30 ps into the bit); a split of
    # 12 ps decides rising data 2 ps into the next bit, where a rising edge is
    # 60 % done, and falling data at 18 ps, so a 0 before a 1 reads as 1
    bits = lane_run(tmp_path, 0, code=30, split=12.0)
    prbs = [model_prbs(n) for n in range(400)]
    for slot in range(16 * 3, 16 * 10):
        k = slot - 48 + 3
        assert bits[slot] == prbs[k] | prbs[k + 1], slot


def box(t):
    # 0.8 V for the UI after an aggressor's crossing: a rising aggressor bit
    # forces a 1, a falling one a 0, and a steady one leaves the victim's bit
    return 0.8 if 0 <= t < UI else 0.0


@pytest.mark.parametrize("shift_a, shift_b", [(5, 90), (90, 5)])
def test_lane_aggressors_carry_the_bit_shift_ahead(tmp_path, shift_a, shift_b):
    # only aggressor a couples, so its own shift shows and b's must not
    bits = lane_run(tmp_path, 0, words=24, fext=box,
                    overrides={"shift_a": shift_a, "shift_b": shift_b})
    prbs = [model_prbs(n) for n in range(800)]

    def expected(shift):
        wanted = []
        for slot in range(16 * 12, 16 * 22):
            k = slot - 48 + 3
            now, before = prbs[k + shift], prbs[k - 1 + shift]
            wanted.append(now if now != before else prbs[k])
        return wanted

    received = bits[16 * 12:16 * 22]
    assert received == expected(shift_a)
    assert received != expected(shift_a + 1)
    assert received != expected(shift_a - 1)
    assert received != expected(shift_b)


def model_prbs(n):
    state = 0x7F
    bit = 0
    for _ in range(n % 127 + 1):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
    return bit


@pytest.mark.parametrize("fault, level", [(1, 1), (2, 0), (3, 1)])
def test_lane_faults(tmp_path, fault, level):
    bits = lane_run(tmp_path, fault)
    assert set(bits[16 * 3:]) == {level}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_without_corner_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items()
               if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_run_model_rejects_a_foreign_env(tmp_path):
    with pytest.raises(model.ModelError, match="env lacks"):
        model.run_model({"corner": "tt", "ui": 4e-11}, tmp_path)


# ----------------------------------------------------------------------------
# Training at an offset, sweep and pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_v, status", [(0.0, "LINKUP"), (0.15, "LINKUP"),
                                              (0.25, "FAIL"), (-0.25, "FAIL")])
def test_training_sees_the_sampler_offset(tmp_path, offset_v, status):
    # past half the 0.4 V swing every sampler decides one level only
    import training
    (tmp_path / "test.params").write_text(params_text())
    result = training.run_training(tmp_path / "test.params", tmp_path / "run",
                                   offset_v=offset_v)
    assert result["status"] == status


@pytest.mark.parametrize("offset_v", [float("nan"), 0.6, "0.01"])
def test_training_refuses_a_garbled_offset(tmp_path, offset_v):
    import training
    (tmp_path / "test.params").write_text(params_text())
    with pytest.raises(training.TrainingError, match="sampler offset"):
        training.run_training(tmp_path / "test.params", tmp_path / "run", offset_v=offset_v)


def entry(phase, sign, seed, margin, stretched=None):
    return {"phase_ui": phase, "sign": sign, "seed": seed, "shifts": (1, 2),
            "margin": {"margin_ui": margin},
            "margin_rj707": {"margin_ui": margin - 0.07 if stretched is None else stretched}}


SWEPT = [entry(0.0, "plus", 1, 0.41), entry(0.0, "minus", 1, 0.39),
         entry(0.125, "plus", 1, 0.36), entry(0.125, "minus", 1, 0.44),
         entry(0.125, "plus", 2, 0.33), entry(0.125, "minus", 2, 0.35),
         entry(0.25, "plus", 1, 0.50), entry(0.25, "minus", 1, 0.38),
         entry(0.25, "minus", 5, 0.34)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_over_phase_sign_and_draw(order):
    worst, margin = model.worst_entry(SWEPT[::order])
    assert (worst["phase_ui"], worst["sign"], worst["seed"], margin) == (0.125, "plus", 2, 0.33)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_of_the_stretched_margin(order):
    # the stretched margins rank the other way round from the margins
    points = [entry(0.0, "plus", 1, 0.30, 0.25), entry(0.5, "minus", 3, 0.28, 0.27)][::order]
    worst, margin = model.worst_entry(points, "margin_rj707")
    assert (worst["phase_ui"], worst["seed"], margin) == (0.0, 1, 0.25)
    worst, margin = model.worst_entry(points)
    assert (worst["phase_ui"], worst["seed"], margin) == (0.5, 3, 0.28)


def test_worst_entry_tie_keeps_the_first():
    points = [entry(0.0, "plus", 1, 0.30), entry(0.5, "minus", 4, 0.30)]
    assert model.worst_entry(points)[0]["phase_ui"] == 0.0
    assert model.worst_entry(points[::-1])[0]["phase_ui"] == 0.5


def test_worst_entry_needs_points():
    with pytest.raises(model.ModelError, match="no phase"):
        model.worst_entry([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.3", None, True])
def test_garbled_sweep_margin_fails(value):
    points = SWEPT + [entry(0.375, "plus", 1, 0.4)]
    points[-1]["margin"]["margin_ui"] = value
    for order in (1, -1):
        with pytest.raises(model.ModelError, match="not a number"):
            model.worst_entry(points[::order])
        with pytest.raises(model.ModelError, match="not a number"):
            model.worst_phases(points[::order])


def test_sweep_without_a_margin_fails():
    points = SWEPT + [{"phase_ui": 0.375, "sign": "plus", "seed": 1}]
    with pytest.raises(model.ModelError, match="not a number"):
        model.worst_entry(points)


def first_draw(margins):
    points = []
    for k, (plus, minus) in enumerate(margins):
        points += [entry(k / 8, "plus", 1, plus), entry(k / 8, "minus", 1, minus)]
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_three_worst_phases(order):
    # least over both signs: 0.39, 0.36, 0.38, 0.45, 0.31
    points = first_draw([(0.41, 0.39), (0.36, 0.44), (0.50, 0.38), (0.45, 0.47),
                         (0.31, 0.52)])
    assert model.worst_phases(points[::order]) == [0.5, 0.125, 0.25]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phases_tie_keeps_the_earlier_phase(order):
    points = first_draw([(0.40, 0.45), (0.36, 0.44), (0.50, 0.40), (0.40, 0.47),
                         (0.41, 0.52)])
    assert model.worst_phases(points[::order]) == [0.125, 0.0, 0.25]


def test_fewer_than_three_phases_give_them_all():
    assert model.worst_phases(first_draw([(0.41, 0.39), (0.36, 0.44)])) == [0.125, 0.0]
    assert model.worst_phases(first_draw([(0.41, 0.39)])) == [0.0]
    with pytest.raises(model.ModelError, match="no phase"):
        model.worst_phases([])


def test_sweep_spans_one_ui_in_32_steps():
    assert model.sweep_phases() == [k / 32 for k in range(32)]
    assert model.sweep_phases(8) == [k / 8 for k in range(8)]
    for steps in (0, 2.5, True):
        with pytest.raises(model.ModelError):
            model.sweep_phases(steps)


def test_sweep_table_one_row_a_point(tmp_path):
    points = [dict(e, margin={"margin_ui": e["margin"]["margin_ui"], "code_lane0": 30.0,
                              "worst_lane": 4.0}) for e in SWEPT]
    model.write_sweep(tmp_path / "sweep.csv", points)
    rows = (tmp_path / "sweep.csv").read_text().splitlines()
    assert rows[0].split(",") == model.SWEEP_COLUMNS
    assert rows[5] == "0.12500,plus,2,1,2,0.3300,0.2600,30,4"
    assert len(rows) == len(SWEPT) + 1


# ----------------------------------------------------------------------------
# Margin at 0.707 ps of random jitter
# ----------------------------------------------------------------------------

def test_rj707_file_differs_in_rj_alone(tmp_path):
    source = tmp_path / "model.params"
    source.write_text(params_text())
    target = model.jitter_params(source, tmp_path / "model_rj707.params")
    before, after = source.read_text().splitlines(), target.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("rj_rms_ps 0.5", "rj_rms_ps 0.707107")]


@pytest.mark.parametrize("drop, twice", [(("rj_rms_ps",), False), ((), True)])
def test_rj707_file_needs_one_rj_line(tmp_path, drop, twice):
    text = params_text(drop=drop)
    if twice:
        text += "rj_rms_ps 0.5\n"
    (tmp_path / "model.params").write_text(text)
    with pytest.raises(model.ModelError, match="rj_rms_ps appears"):
        model.jitter_params(tmp_path / "model.params", tmp_path / "model_rj707.params")


def test_rj707_margin_falls_by_the_tail_of_the_added_jitter(tmp_path):
    # both bathtub edges move in by Q (0.7071 - 0.5) ps, so 0.0728 UI in all
    codes = codes_text({"default": 21})
    figures, _ = run(tmp_path, params_text(), codes)
    model.jitter_params(tmp_path / "test.params", tmp_path / "rj707.params")
    stretched, _, _ = model.run_margin_top(tmp_path, tmp_path / "rj707.params",
                                           tmp_path / "codes.txt", name="rj707")
    drop = 2 * Q_1E12 * (math.hypot(0.5, 0.5) - 0.5) / UI
    assert figures["margin_ui"] - stretched["margin_ui"] == pytest.approx(drop, abs=5e-4)


def test_training_does_not_read_the_jitter(tmp_path):
    import training
    codes = []
    for rj in (0.5, 0.707, 3.0):
        (tmp_path / f"rj{rj}.params").write_text(params_text(rj=rj, dcd=2.0))
        training.run_training(tmp_path / f"rj{rj}.params", tmp_path / f"rj{rj}", seed=3)
        codes.append((tmp_path / f"rj{rj}" / "codes.txt").read_text())
    assert codes[0] == codes[1] == codes[2]


def synthetic_blocks():
    """Block figures whose parameter file is the clean ramp of params_text."""
    import modelblocks
    tau = modelblocks.grid()
    rise = [SWING * ramp(t) for t in tau]
    return {"channel": {"vref_v": LOW + SWING / 2, "low_v": LOW, "swing_v": SWING,
                        "edge_ps": 12.0, "clock_skew_ps": 0.0, "rise": rise,
                        "fall": [-value for value in rise], "fext_a": [0.0] * len(tau),
                        "fext_b": [0.0] * len(tau)},
            "aperture": {"aperture_ps": 0.0, "aperture_split_ps": 0.0,
                         "aperture_width_ps": 1.0},
            "offset": {"offset_3sigma_v": 0.01},
            "clock": {"dcd_3sigma_ps": 2.0, "delay_ps": [100.0 + code for code in range(64)]}}


def test_sweep_draws_at_the_worst_phases_and_repairs_the_worst(tmp_path):
    env = {"corner": "test", "ui_ps": UI, "vdd": 0.7, "aggressor_ui": 0.0, "rj_rms_ps": 0.5}
    result = model.sweep(env, synthetic_blocks(), tmp_path, steps=2, seeds=(1, 2))
    keys = [(e["phase_ui"], e["sign"], e["seed"]) for e in result["entries"]]
    assert keys == [(phase, sign, seed) for phase in (0.0, 0.5) for sign in ("plus", "minus")
                    for seed in (1, 2)]
    assert result["margin_ui"] == min(e["margin"]["margin_ui"] for e in result["entries"])
    assert result["margin_ui"] == result["worst"]["margin"]["margin_ui"]

    # the repair's training with no lane open is on the worst point's draw
    import training
    worst = training.parse_codes(result["worst"]["codes_file"])["skews_ps"]
    every = training.parse_codes(tmp_path / "repair" / "all" / "codes.txt")["skews_ps"]
    assert every == worst
    for entry in result["entries"]:
        drop = entry["margin"]["margin_ui"] - entry["margin_rj707"]["margin_ui"]
        assert drop == pytest.approx(2 * Q_1E12 * (math.hypot(0.5, 0.5) - 0.5) / UI, abs=6e-4)
    lines = model.sweep_lines(result)
    assert f"margin_seed = {result['worst']['seed']}" in lines
    assert "sweep_trainings = 10" in lines


EYE = {"aggressor_shift_a": 11, "aggressor_shift_b": 12, "aggressor_height_shift_a": 21,
       "aggressor_height_shift_b": 22, "eye_width_ui": 0.71, "eye_width_height_pair_ui": 0.83,
       "crossing_mean_ps": 38.5, "crossing_mean_height_pair_ps": 1.5}


@pytest.mark.parametrize("aggressor_ui, expected", [
    (0.0, ((11, 12), 0.71, 38.5)), (0.125, ((11, 12), 0.71, 38.5)),
    (0.5, ((21, 22), 0.83, 1.5))])
def test_lane_pair_follows_the_aggressor_phase(aggressor_ui, expected):
    assert model.lane_pair(EYE, aggressor_ui) == expected


def test_lane_pair_refuses_a_garbled_shift():
    with pytest.raises(model.ModelError, match="PRBS7 shifts"):
        model.lane_pair(dict(EYE, aggressor_shift_a=127.0), 0.0)


def test_sampling_phase_known_answer():
    # 20 + 3 + 50 - 1.5 = 71.5 ps, one UI and 31.5 ps
    blocks = {"clock": {"delay_ps": [40.0 + code for code in range(64)]},
              "channel": {"clock_skew_ps": 3.0}}
    assert model.sampling_phase_ps(blocks, 10, 1.5, UI) == pytest.approx(31.5)
    assert model.sampling_phase_ps(blocks, 12, 1.5, UI) == pytest.approx(33.5)
    with pytest.raises(model.ModelError):
        model.sampling_phase_ps(blocks, 64, 1.5, UI)


# ----------------------------------------------------------------------------
# Worst repair pattern
# ----------------------------------------------------------------------------

def lane_lines(margins):
    lines = []
    for lane, (even, odd) in margins.items():
        lines.append(f"# lane {lane} even code 20 skew 1.00 ps phase 20.00 ps margin {even:.4f} UI")
        lines.append(f"# lane {lane} odd  code 20 skew 1.00 ps phase 21.00 ps margin {odd:.4f} UI")
    return "\n".join(lines) + "\n"


def test_lane_margins_take_the_worse_sampler():
    text = lane_lines({0: (0.40, 0.30), 1: (0.25, 0.35)})
    assert model.lane_margins(text, "run") == {0: pytest.approx(0.30), 1: pytest.approx(0.25)}


@pytest.mark.parametrize("text", ["", "# lane 0 even code 20 skew 1.00 ps phase 20.00 ps margin x UI\n"])
def test_lane_margins_garbled(text):
    with pytest.raises(model.ModelError):
        model.lane_margins(text, "run")


BUNDLE = [1, 2, 3, 4, 5, 6, 7, 8, 0, 9, 10, 11, 12, 13, 14, 15, 16, 17]


def bundle_neighbours(order=BUNDLE):
    result = {}
    for position, lane in enumerate(order):
        result[lane] = (order[position - 1] if position > 0 else None,
                        order[position + 1] if position < len(order) - 1 else None)
    return result


def neighbour_lines(neighbours):
    return "".join(f"# lane {lane} neighbours {-1 if a is None else a} {-1 if b is None else b}\n"
                   for lane, (a, b) in sorted(neighbours.items()))


def test_lane_neighbours_read_back():
    text = neighbour_lines(bundle_neighbours())
    assert model.lane_neighbours(text, "run") == bundle_neighbours()
    assert model.lane_neighbours(text, "run")[1] == (None, 2)
    assert model.lane_neighbours(text, "run")[0] == (8, 9)


@pytest.mark.parametrize("cut", ["missing", "twice", "outside"])
def test_lane_neighbours_garbled(cut):
    text = neighbour_lines(bundle_neighbours())
    if cut == "missing":
        text = text.replace("# lane 5 neighbours 4 6\n", "")
    elif cut == "twice":
        text += "# lane 5 neighbours 4 6\n"
    else:
        text = text.replace("# lane 5 neighbours 4 6", "# lane 5 neighbours 4 18")
    with pytest.raises(model.ModelError):
        model.lane_neighbours(text, "run")


def test_repair_pattern_keeps_the_worst_lane():
    margins = {lane: 0.30 for lane in range(18)}
    margins[4], margins[9], margins[12] = 0.40, 0.45, 0.21
    assert model.repair_pattern(margins, bundle_neighbours()) == ((4, 9), 12)
    margins[12], margins[9] = 0.45, 0.21             # the other order
    assert model.repair_pattern(margins, bundle_neighbours()) == ((4, 12), 9)


@pytest.mark.parametrize("order", [1, -1])
def test_repair_pattern_keeps_the_worst_lanes_neighbours(order):
    margins = {lane: 0.30 for lane in range(18)}
    margins[5], margins[11], margins[13], margins[3] = 0.20, 0.60, 0.50, 0.40
    if order < 0:
        margins[11], margins[13] = 0.50, 0.60
    assert model.repair_pattern(margins, bundle_neighbours()) == ((11, 13), 5)
    margins[4], margins[6] = 0.70, 0.65              # neighbours of lane 5 stay in use
    assert model.repair_pattern(margins, bundle_neighbours()) == ((11, 13), 5)


def test_repair_pattern_with_a_spare_worst():
    margins = {lane: 0.30 for lane in range(18)}
    margins[17], margins[2], margins[3] = 0.10, 0.50, 0.60
    assert model.repair_pattern(margins, bundle_neighbours()) == ((2, 3), 17)


@pytest.mark.parametrize("order", [1, -1])
def test_repair_pattern_keeps_lane_zero(order):
    margins = {lane: 0.30 for lane in range(18)}
    margins[0], margins[5], margins[6], margins[12] = 0.60, 0.50, 0.40, 0.20
    if order < 0:
        margins[5], margins[6] = 0.40, 0.50
    assert model.repair_pattern(margins, bundle_neighbours()) == ((5, 6), 12)


def test_repair_pattern_needs_every_lane():
    with pytest.raises(model.ModelError):
        model.repair_pattern({lane: 0.3 for lane in range(17)}, bundle_neighbours())
    neighbours = bundle_neighbours()
    del neighbours[3]
    with pytest.raises(model.ModelError):
        model.repair_pattern({lane: 0.3 for lane in range(18)}, neighbours)
