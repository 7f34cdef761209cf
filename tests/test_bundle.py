# ----------------------------------------------------------------------------
# test_bundle.py  Crosstalk from each lane's neighbours in the bundle
# ----------------------------------------------------------------------------

import math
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
LEVEL = LOW + SWING / 2
RAMP = 10.0          # a step rises linearly from -RAMP to +RAMP ps
RJ = 0.5
Q_1E12 = 7.0345      # Gaussian tail multiple at 1e-12
CODE = 21            # samples 21 ps into its UI, 1 ps right of the clean eye's centre
PHASE = UI / 2 + 100.0 + CODE
PAIR = (5, 40)       # the parameter file's aggressor shifts
STRONG = 0.04        # crosstalk peaks, V
WEAK = 0.015
BUNDLE = [1, 2, 3, 4, 5, 6, 7, 8, 0, 9, 10, 11, 12, 13, 14, 15, 16, 17]


# ----------------------------------------------------------------------------
# Synthetic inputs
# ----------------------------------------------------------------------------

def ramp(t):
    return min(1.0, max(0.0, (t + RAMP) / (2 * RAMP)))


def pulse(peak):
    return lambda t: -peak * math.exp(-(t / 8.0) ** 2)


def box(t):
    # 0.8 V for the UI after an aggressor's crossing: a rising aggressor bit
    # forces a 1, a falling one a 0, and a steady one leaves the victim's bit
    return 0.8 if 0 <= t < UI else 0.0


def params_text(fext_a=None, fext_b=None, shifts=PAIR, drop_sample=None):
    start, samples = -80.0, 1201
    scalars = {"format": 1, "ui_ps": UI, "vdd_v": 0.7, "vref_v": LEVEL, "low_v": LOW,
               "swing_v": SWING, "edge_ps": 12.0, "aggressor_ui": 0.0, "clock_skew_ps": 0.0,
               "aperture_ps": 0.0, "aperture_width_ps": 0.0, "aperture_split_ps": 0.0,
               "offset_3sigma_v": 0.0, "dcd_3sigma_ps": 0.0, "rj_rms_ps": RJ, "ber": 1e-12,
               "step_ps": 1.0, "start_ps": start, "samples": samples,
               "shift_a": shifts[0], "shift_b": shifts[1]}
    lines = ["# bundle test parameters", "corner test"]
    lines += [f"{key} {value}" for key, value in scalars.items()]
    for k in range(samples):
        t = start + k
        lines += [f"victim_rise {k} {SWING * ramp(t):.9e}", f"victim_fall {k} {-SWING * ramp(t):.9e}"]
        if k != drop_sample:
            lines.append(f"fext_a {k} {fext_a(t) if fext_a else 0.0:.9e}")
        lines.append(f"fext_b {k} {fext_b(t) if fext_b else 0.0:.9e}")
    lines += [f"delay_ps {code} {100.0 + code:.6f}" for code in range(64)]
    return "\n".join(lines) + "\n"


def codes_text(idle=(7, 17), code=CODE, status="LINKUP"):
    lines = [f"status {status}"]
    for lane in range(18):
        lines.append(f"lane {lane} {code} {0 if lane in idle else 1} 0.0")
    return "\n".join(lines) + "\n"


def run(tmp_path, params, codes, every_lane=False):
    (tmp_path / "test.params").write_text(params)
    (tmp_path / "codes.txt").write_text(codes)
    figures, text, _ = model.run_margin_top(tmp_path, tmp_path / "test.params",
                                            tmp_path / "codes.txt", every_lane=every_lane)
    return figures, text


def lane_margins(text):
    margins = {}
    for lane, value in re.findall(r"^# lane (\d+) (?:even|odd) +code .* margin (\S+) UI$", text,
                                  re.MULTILINE):
        margins[int(lane)] = min(float(value), margins.get(int(lane), 1.0e9))
    return margins


def lane_aggressors(text):
    return {int(lane): names for lane, names in
            re.findall(r"^# lane (\d+) aggressors (.+)$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Brute-force eye on the model's 1 ps grid
# ----------------------------------------------------------------------------

def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


PRBS = prbs7(127)
TIME = np.arange(127 * 40) * 1.0


def victim_wave():
    bit = (TIME // UI).astype(int)
    previous = PRBS[(bit - 1) % 127]
    following = PRBS[(bit + 1) % 127]
    now = np.clip((TIME - bit * UI + RAMP) / (2 * RAMP), 0, 1)
    late = np.clip((TIME - (bit + 1) * UI + RAMP) / (2 * RAMP), 0, 1)
    return LOW + SWING * (previous + (PRBS[bit] - previous) * now + (following - PRBS[bit]) * late)


def crosstalk_wave(peak):
    wave = np.zeros_like(TIME)
    period = 127 * UI
    for n in range(127):
        step = PRBS[n] - PRBS[n - 1]
        if step:
            offset = (TIME - n * UI + period / 2) % period - period / 2
            wave += step * -peak * np.exp(-(offset / 8.0) ** 2)
    return wave


def eye(peak_a, shift_a, peak_b, shift_b):
    """Left and right edge of the widest gap between crossings of the level,
    an aggressor at shift None carrying no data."""
    line = victim_wave() - LEVEL
    if shift_a is not None:
        line = line + np.roll(crosstalk_wave(peak_a), -shift_a * 40)
    if shift_b is not None:
        line = line + np.roll(crosstalk_wave(peak_b), -shift_b * 40)
    wrapped = np.concatenate([line, line[:1]])
    high = wrapped > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    phases = np.sort(np.mod(edges + wrapped[edges] / (wrapped[edges] - wrapped[edges + 1]), UI))
    gaps = np.diff(np.concatenate([phases, [phases[0] + UI]]))
    widest = int(gaps.argmax())
    return phases[widest], phases[widest] + gaps[widest]


def margin_of(left, right):
    reach = Q_1E12 * RJ
    open_left, open_right = left + reach, right - reach
    centre = (open_left + open_right) / 2
    placed = PHASE - math.floor((PHASE - centre) / UI + 0.5) * UI
    return 2 * min(placed - open_left, open_right - placed) / UI


def pair_margin(peak_a, peak_b):
    return margin_of(*eye(peak_a, PAIR[0], peak_b, PAIR[1]))


def lone_margin(peak, side):
    """The margin with one aggressor at its bathtub-worst shift."""
    edges = [eye(peak, shift, 0.0, None) if side == "a" else eye(0.0, None, peak, shift)
             for shift in range(127)]
    left, right = min(edges, key=lambda pair: pair[1] - pair[0])
    return margin_of(left, right)


CLEAN = margin_of(0.0, UI)


# ----------------------------------------------------------------------------
# Bundle order
# ----------------------------------------------------------------------------

NEIGHBOUR_BENCH = """
module neighbour_test;
  import cerd2d_model_pkg::*;
  initial begin
    for (int lane = 0; lane < LANES; lane++)
      $display("lane %0d position %0d a %0d b %0d", lane, bundle_position(lane),
               neighbour_a(lane), neighbour_b(lane));
    $finish;
  end
endmodule
"""


def test_bundle_neighbours(tmp_path):
    bench = tmp_path / "neighbour_test.sv"
    bench.write_text(NEIGHBOUR_BENCH)
    image = tmp_path / "neighbour.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "model" / "cerd2d_model_pkg.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    found = {int(lane): (int(position), int(a), int(b)) for lane, position, a, b in
             re.findall(r"^lane (\d+) position (-?\d+) a (-?\d+) b (-?\d+)$", result.stdout,
                        re.MULTILINE)}
    assert len(found) == 18
    for position, lane in enumerate(BUNDLE):
        below = BUNDLE[position - 1] if position > 0 else -1
        above = BUNDLE[position + 1] if position < 17 else -1
        assert found[lane] == (position, below, above), lane
    assert found[0] == (8, 8, 9)
    assert found[1][1] == -1 and found[17][2] == -1


# ----------------------------------------------------------------------------
# Margin run
# ----------------------------------------------------------------------------

def test_lane_with_both_neighbours_has_the_pair_margin(tmp_path):
    figures, text = run(tmp_path, params_text(pulse(STRONG), pulse(WEAK)), codes_text())
    margins = lane_margins(text)
    aggressors = lane_aggressors(text)
    expected = pair_margin(STRONG, WEAK)
    assert expected < CLEAN - 0.05
    for lane in (2, 4, 0, 12):
        assert aggressors[lane] == "a b"
        assert margins[lane] == pytest.approx(expected, abs=0.003), lane
    assert f"shifts {PAIR[0]} {PAIR[1]}:" in text
    assert figures["margin_ui"] == pytest.approx(expected, abs=0.003)
    assert re.search(r"^worst_lane_aggressors = 2$", text, re.MULTILINE)


def test_edge_and_idle_neighbours_leave_one_aggressor(tmp_path):
    # lane 7 failed and lane 17 idle: lane 1 is at the edge, lane 6 and lane
    # 8 sit beside the failed lane, lane 16 beside the idle spare
    _, text = run(tmp_path, params_text(pulse(STRONG), pulse(WEAK)), codes_text())
    margins = lane_margins(text)
    aggressors = lane_aggressors(text)
    both = pair_margin(STRONG, WEAK)
    alone_a = lone_margin(STRONG, "a")
    alone_b = lone_margin(WEAK, "b")
    assert both < alone_a - 0.01 < alone_b - 0.02 < CLEAN - 0.03
    for lane, names, expected in ((1, "b", alone_b), (8, "b", alone_b), (6, "a", alone_a),
                                  (16, "a", alone_a)):
        assert aggressors[lane] == names, lane
        assert margins[lane] == pytest.approx(expected, abs=0.003), lane
        assert margins[lane] >= margins[4]
    assert 7 not in margins and 17 not in margins


@pytest.mark.parametrize("peak_a, peak_b, quiet_lane, loud_lane", [
    (STRONG, 0.0, 1, 17),
    (0.0, STRONG, 17, 1),
])
def test_swapped_sides_move_the_effect(tmp_path, peak_a, peak_b, quiet_lane, loud_lane):
    # lanes 7 and 15 failed: lane 1 has lane 2 above it, lane 17 lane 16 below
    _, text = run(tmp_path, params_text(pulse(peak_a) if peak_a else None,
                                        pulse(peak_b) if peak_b else None),
                  codes_text(idle=(7, 15)))
    margins = lane_margins(text)
    aggressors = lane_aggressors(text)
    assert aggressors[1] == "b" and aggressors[17] == "a"
    assert margins[quiet_lane] == pytest.approx(CLEAN, abs=0.003)
    assert margins[loud_lane] == pytest.approx(lone_margin(STRONG, "a" if peak_a else "b"),
                                               abs=0.003)
    assert margins[loud_lane] < CLEAN - 0.05


def test_idle_neighbour_of_lane_zero_changes_its_margin(tmp_path):
    params = params_text(pulse(STRONG), pulse(WEAK))
    (tmp_path / "usual").mkdir()
    (tmp_path / "beside").mkdir()
    usual, text_usual = run(tmp_path / "usual", params, codes_text(idle=(7, 17)))
    _, text_beside = run(tmp_path / "beside", params, codes_text(idle=(8, 17)))
    assert lane_aggressors(text_usual)[0] == "a b"
    assert lane_aggressors(text_beside)[0] == "b"
    before, after = lane_margins(text_usual)[0], lane_margins(text_beside)[0]
    assert before == pytest.approx(pair_margin(STRONG, WEAK), abs=0.003)
    assert after == pytest.approx(lone_margin(WEAK, "b"), abs=0.003)
    assert after > before + 0.02
    assert usual["code_lane0"] == CODE


def test_every_lane_judges_idle_lanes_by_their_neighbours(tmp_path):
    _, text = run(tmp_path, params_text(pulse(STRONG), pulse(WEAK)), codes_text(),
                  every_lane=True)
    aggressors = lane_aggressors(text)
    margins = lane_margins(text)
    assert sorted(margins) == list(range(18))
    assert aggressors[7] == "a b" and aggressors[17] == "a"
    assert margins[17] == pytest.approx(lone_margin(STRONG, "a"), abs=0.003)


def test_no_aggressor_gives_the_clean_eye(tmp_path):
    # lanes 8 and 9 failed: lane 0 has neither neighbour
    figures, text = run(tmp_path, params_text(pulse(STRONG), pulse(WEAK)),
                        codes_text(idle=(8, 9)))
    assert lane_aggressors(text)[0] == "none"
    assert lane_margins(text)[0] == pytest.approx(CLEAN, abs=0.003)
    assert "no aggressor: crossings" in text
    assert figures["worst_lane"] != 0


@pytest.mark.parametrize("params, codes, message", [
    (dict(drop_sample=300), {}, "lacks sample"),
    ({}, dict(status="FAIL"), "did not link up"),
    ({}, dict(idle=(7,)), "lanes in use"),
    ({}, dict(idle=(0, 17)), "lane 0"),
])
def test_garbled_input_stops(tmp_path, params, codes, message):
    with pytest.raises(model.ModelError, match=message):
        run(tmp_path, params_text(pulse(STRONG), pulse(WEAK), **params), codes_text(**codes))


def test_garbled_in_use_flag_stops(tmp_path):
    codes = codes_text().replace("lane 3 21 1 0.0", "lane 3 21 2 0.0")
    with pytest.raises(model.ModelError, match="in_use"):
        run(tmp_path, params_text(pulse(STRONG), pulse(WEAK)), codes)


# ----------------------------------------------------------------------------
# Training: the edge lanes' channels
# ----------------------------------------------------------------------------

LANE_BENCH = """
`timescale 1ps/1ps
module lane_test;
  import cerd2d_model_pkg::*;
  logic        clk = 1'b0;
  logic [15:0] tx  = '0;
  logic [15:0] rx;
  logic [5:0]  code;
  int          words = 0;
  always #320 clk = ~clk;
  lane_channel #(.LANE(LANE_NUMBER)) dut (.clk(clk), .tx_word(tx), .code(code), .rx_word(rx));
  initial begin
    clear_knobs();
    load("PARAMS");
    code = 6'd21;
    repeat (24) begin
      @(negedge clk);
      for (int i = 0; i < 16; i++) tx[i] = prbs7_bit(longint'(words * 16 + i));
      words++;
    end
    $finish;
  end
  always @(posedge clk) #1 $display("received %h", rx);
endmodule
"""


def lane_bits(tmp_path, lane, params):
    path = tmp_path / f"lane{lane}.params"
    path.write_text(params)
    bench = tmp_path / f"lane{lane}_test.sv"
    bench.write_text(LANE_BENCH.replace("PARAMS", str(path)).replace("LANE_NUMBER", str(lane)))
    image = tmp_path / f"lane{lane}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "model" / "cerd2d_model_pkg.sv"),
                    str(ROOT / "model" / "lane_channel.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True)
    bits = []
    for word in re.findall(r"^received (\w+)$", result.stdout, re.MULTILINE):
        bits += [(int(word, 16) >> i) & 1 for i in range(16)]
    return bits[16 * 12:16 * 22]


def expected_bits(shift):
    # code 21 decides the bit three after each slot's own; a box aggressor
    # at shift s forces its own transitions onto the victim
    prbs = [int(PRBS[n % 127]) for n in range(800)]
    wanted = []
    for slot in range(16 * 12, 16 * 22):
        k = slot - 48 + 3
        if shift is None:
            wanted.append(prbs[k])
        else:
            now, before = prbs[k + shift], prbs[k - 1 + shift]
            wanted.append(now if now != before else prbs[k])
    return wanted


@pytest.mark.parametrize("side", ["a", "b"])
def test_training_edge_lanes_lack_the_outer_aggressor(tmp_path, side):
    # one aggressor couples at a time; lane 1 has no neighbour a, lane 17 no
    # neighbour b, and lane 0 has both
    shifts = (5, 90)
    params = params_text(box if side == "a" else None, box if side == "b" else None,
                         shifts=shifts)
    shift = shifts[0] if side == "a" else shifts[1]
    coupled = expected_bits(shift)
    clean = expected_bits(None)
    assert coupled != clean
    assert lane_bits(tmp_path, 0, params) == coupled
    assert lane_bits(tmp_path, 1, params) == (clean if side == "a" else coupled)
    assert lane_bits(tmp_path, 17, params) == (coupled if side == "a" else clean)
