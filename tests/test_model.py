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

def ramp(t):
    return min(1.0, max(0.0, (t + RAMP) / (2 * RAMP)))


def params_text(isi=0.0, offset=0.0, dcd=0.0, rj=0.5, aperture_width=0.0, split=0.0,
                delay=lambda code: 100.0 + code, overrides=None, drop=(), fext=None):
    """A parameter file whose step is a clean ramp, with an optional part
    isi of it arriving one UI late."""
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
        crosstalk = fext(t) if fext else 0.0
        lines += [f"victim_rise {k} {step:.9e}", f"victim_fall {k} {-step:.9e}",
                  f"fext_a {k} {crosstalk:.9e}", f"fext_b {k} 0"]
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


def run(tmp_path, params, codes=None):
    (tmp_path / "test.params").write_text(params)
    codes_file = None
    if codes is not None:
        codes_file = tmp_path / "codes.txt"
        codes_file.write_text(codes)
    figures, text, _ = model.run_margin_top(tmp_path, tmp_path / "test.params", codes_file)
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


def eye_widths_by_shift():
    """Eye width at mid-swing for every shift of aggressor a, by brute force
    on the same 1 ps grid."""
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
        level = victim + np.roll(crosstalk, -shift * 40) - (LOW + SWING / 2)
        wrapped = np.concatenate([level, level[:1]])
        high = wrapped > 0
        edges = np.flatnonzero(high[1:] != high[:-1])
        times = edges + wrapped[edges] / (wrapped[edges] - wrapped[edges + 1])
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
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)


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
    # two tops: lane_channel for the logic benches, margin_top for the margin
    sources = [ROOT / "model" / name for name in ("cerd2d_model_pkg.sv", "cerd2d_eye_pkg.sv",
                                                   "lane_channel.sv", "margin_top.sv")]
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
    repeat (12) begin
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


def lane_run(tmp_path, fault, code=21, split=0.0):
    params = tmp_path / "lane.params"
    params.write_text(params_text(split=split))
    bench = tmp_path / "lane_test.sv"
    bench.write_text(LANE_BENCH.replace("PARAMS", str(params)).replace("FAULT", str(fault))
                     .replace("CODE", str(code)))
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
