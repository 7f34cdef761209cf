# ----------------------------------------------------------------------------
# test_drivercal.py  Driver impedance code search and its reading
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drivercal  # noqa: E402

VDD = 0.7


def falling_levels(first=0.371, step=0.0026, source_first=80.0, source_step=1.0):
    """Low levels and source resistances that fall with the code; by default
    every source stays above the line's 50 ohm, so VDD/2 alone sets the code."""
    return [{"code": code, "low_v": first - step * code,
             "source_ohm": source_first - source_step * code}
            for code in range(drivercal.CODES)]


# ----------------------------------------------------------------------------
# Code lines
# ----------------------------------------------------------------------------

def test_code_bits_put_cal0_first():
    assert drivercal.code_bits(0) == [0, 0, 0, 0]
    assert drivercal.code_bits(5) == [1, 0, 1, 0]
    assert drivercal.code_bits(12) == [0, 0, 1, 1]
    assert drivercal.code_bits(15) == [1, 1, 1, 1]


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, None, "6"])
def test_code_bits_refuse_a_code_out_of_range(code):
    with pytest.raises(drivercal.CalibrationError):
        drivercal.code_bits(code)


def test_code_sources_hold_each_line_at_its_bit():
    lines = drivercal.code_sources(9, "cal", "vdd")
    assert lines == ["Vcal0 cal0 0 {vdd}", "Vcal1 cal1 0 0", "Vcal2 cal2 0 0",
                     "Vcal3 cal3 0 {vdd}"]


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def test_pick_code_nearest_half_supply():
    # 0.371 - 0.0026 k reaches 0.35 between codes 8 (0.3502) and 9 (0.3476)
    assert drivercal.pick_code(falling_levels(), VDD) == 8


def test_pick_code_targets_half_the_supply_not_the_supply():
    # at 0.665 V the target is 0.3325 V, code 15 (0.332)
    assert drivercal.pick_code(falling_levels(), 0.665) == 15


def test_pick_code_in_either_order():
    levels = falling_levels()
    assert drivercal.pick_code(list(reversed(levels)), VDD) == 8
    assert drivercal.pick_code(levels[8:] + levels[:8], VDD) == 8


def test_pick_code_unequal_neighbours_both_ways():
    # code 4 is 1 mV above the target, code 5 4 mV below it, then the reverse
    above = falling_levels(first=0.351 + 4 * 0.005, step=0.005)
    assert drivercal.pick_code(above, VDD) == 4
    below = falling_levels(first=0.354 + 4 * 0.005, step=0.005)
    assert drivercal.pick_code(below, VDD) == 5


def test_pick_code_takes_the_lower_code_on_a_tie():
    # binary fractions, so codes 3 and 4 lie exactly 1/64 V either side of 0.5 V
    levels = falling_levels(first=0.5 + 3.5 / 32, step=1 / 32)
    assert drivercal.pick_code(levels, 1.0) == 3
    assert drivercal.pick_code(list(reversed(levels)), 1.0) == 3


def test_pick_code_bounded_by_the_line_impedance():
    # VDD/2 at code 8, but the source passes 50 ohm between codes 4 (50.5) and 5 (48.5)
    levels = falling_levels(source_first=58.5, source_step=2.0)
    assert drivercal.pick_code(levels, VDD) == 4
    assert drivercal.pick_code(list(reversed(levels)), VDD) == 4
    assert drivercal.candidate_codes(levels, VDD) == (8, 4)


def test_pick_code_line_bound_unequal_neighbours_both_ways():
    # 50 ohm lies 0.4 ohm from code 6 and 1.6 from code 7, then the reverse
    levels = falling_levels(source_first=50.4 + 6 * 2.0, source_step=2.0)
    assert drivercal.pick_code(levels, VDD) == 6
    levels = falling_levels(source_first=51.6 + 6 * 2.0, source_step=2.0)
    assert drivercal.pick_code(levels, VDD) == 7


def test_pick_code_line_bound_only_when_weaker():
    # the line's impedance falls at code 12, after VDD/2 at code 8
    levels = falling_levels(source_first=50.0 + 12 * 1.0, source_step=1.0)
    assert drivercal.pick_code(levels, VDD) == 8


def test_pick_code_refuses_a_source_that_rises_with_the_code():
    levels = falling_levels()
    levels[9]["source_ohm"] = levels[8]["source_ohm"] + 0.1
    with pytest.raises(drivercal.CalibrationError, match="source resistance does not fall"):
        drivercal.pick_code(levels, VDD)


@pytest.mark.parametrize("bad", [None, 0.0, -3.0, float("nan"), float("inf"), True])
def test_pick_code_refuses_a_garbled_source(bad):
    levels = falling_levels()
    levels[2]["source_ohm"] = bad
    with pytest.raises(drivercal.CalibrationError):
        drivercal.pick_code(levels, VDD)


def test_pick_code_refuses_a_missing_code():
    with pytest.raises(drivercal.CalibrationError, match="no low level"):
        drivercal.pick_code(falling_levels()[:-1], VDD)


def test_pick_code_refuses_a_repeated_code():
    levels = falling_levels()
    levels[3] = dict(levels[2])
    with pytest.raises(drivercal.CalibrationError, match="twice"):
        drivercal.pick_code(levels, VDD)


def test_pick_code_refuses_a_level_that_rises_with_the_code():
    levels = falling_levels()
    levels[5]["low_v"], levels[6]["low_v"] = levels[6]["low_v"], levels[5]["low_v"]
    with pytest.raises(drivercal.CalibrationError, match="does not fall"):
        drivercal.pick_code(levels, VDD)


@pytest.mark.parametrize("bad", [None, "0.35", -0.1, 0.0, 0.7, float("nan")])
def test_pick_code_refuses_a_garbled_level(bad):
    levels = falling_levels()
    levels[7]["low_v"] = bad
    with pytest.raises(drivercal.CalibrationError):
        drivercal.pick_code(levels, VDD)


def test_pick_code_refuses_a_bad_supply():
    with pytest.raises(drivercal.CalibrationError):
        drivercal.pick_code(falling_levels(), 0.0)


# ----------------------------------------------------------------------------
# Reading the operating points
# ----------------------------------------------------------------------------

def leg_log(skip=None, replace=None):
    lines = []
    for code in range(drivercal.CODES):
        # pull-down 50 ohm at the pad, 3 ohm of channel; pull-up 45 ohm
        sink = 0.004 + 0.0001 * code
        pad = 50.0 * sink
        values = {f"v(dlow{code})": pad, f"v(rlow{code})": pad + 3.0 * sink,
                  f"i(vmlow{code})": -sink, f"v(dhigh{code})": VDD - 45.0 * 0.006,
                  f"v(rhigh{code})": 0.4, f"i(vmhigh{code})": 0.006}
        for name, value in values.items():
            if name == skip:
                continue
            text = replace if name == "v(rlow4)" and replace is not None else f"{value:.7e}"
            lines.append(f"{name} = {text}")
    lines.append(f"v(vdd) = {VDD:.7e}")
    return "\n".join(lines) + f"\n{drivercal.MARKER}\n"


def test_read_levels_known_impedances():
    vdd, levels = drivercal.read_levels(leg_log())
    assert vdd == pytest.approx(VDD)
    assert len(levels) == drivercal.CODES
    assert levels[4]["code"] == 4
    assert levels[4]["pulldown_ohm"] == pytest.approx(50.0, rel=1e-5)
    assert levels[4]["channel_ohm"] == pytest.approx(3.0, rel=1e-4)
    assert levels[4]["pullup_ohm"] == pytest.approx(45.0, rel=1e-5)
    assert levels[4]["low_v"] == pytest.approx(53.0 * 0.0044, rel=1e-6)
    assert levels[4]["source_ohm"] == pytest.approx(53.0, rel=1e-5)


def test_read_levels_refuses_a_missing_value():
    with pytest.raises(drivercal.CalibrationError, match="lacks"):
        drivercal.read_levels(leg_log(skip="i(vmhigh9)"))


def test_read_levels_refuses_a_missing_supply():
    with pytest.raises(drivercal.CalibrationError, match="supply"):
        drivercal.read_levels(leg_log(skip="v(vdd)").replace("v(vdd)", "v(other)"))


@pytest.mark.parametrize("text", ["0.2x", "nan", "inf"])
def test_read_levels_refuses_a_garbled_value(text):
    with pytest.raises(drivercal.CalibrationError):
        drivercal.read_levels(leg_log(replace=text))


def test_read_levels_refuses_a_repeated_value():
    with pytest.raises(drivercal.CalibrationError, match="twice"):
        drivercal.read_levels(leg_log() + "v(rlow3) = 0.3\n")


def test_leg_figures_refuse_a_swapped_current():
    with pytest.raises(drivercal.CalibrationError, match="sign"):
        drivercal.leg_figures(0, VDD, 0.2, 0.212, 0.004, 0.43, 0.4, 0.006)
    with pytest.raises(drivercal.CalibrationError, match="sign"):
        drivercal.leg_figures(0, VDD, 0.2, 0.212, -0.004, 0.43, 0.4, -0.006)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_runs_one_operating_point_a_code_with_its_lines():
    text = drivercal.deck("header.spice", ["cells.spice"], VDD)
    lines = text.splitlines()
    assert lines.count("op") == drivercal.CODES
    first_op = lines.index("op")
    fifth_op = [k for k, line in enumerate(lines) if line == "op"][5]
    code5 = lines[fifth_op - 4:fifth_op]
    assert code5 == ["alter vcal0 0.700000", "alter vcal1 0.000000",
                     "alter vcal2 0.700000", "alter vcal3 0.000000"]
    assert lines[first_op - 4:first_op] == [f"alter vcal{bit} 0.000000" for bit in range(4)]
    assert ".include cells.spice" in lines
    assert any(line.endswith("chan6mm.sp") for line in lines)
    assert any(line.split()[-1] == "rxterm" for line in lines)
    drivers = [line.split() for line in lines if line.startswith("X") and line.split()[-1] == "sstdrv"]
    assert [tokens[3] for tokens in drivers] == ["0", "vdd"]
    assert lines[-2] == ".endc" and f"echo {drivercal.MARKER}" in lines


# ----------------------------------------------------------------------------
# The built cell at typical
# ----------------------------------------------------------------------------

def test_calibration_of_the_built_driver_at_typical(tmp_path):
    cells = ROOT / "build" / "cells"
    header = tmp_path / "typical.spice"
    kit = Path(drivercal.spicerun.osdi_path()).parents[1]
    header.write_text(f".include {kit / 'ngspice' / '7nm_TT.pm'}\n.temp 25\n"
                      ".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f wire_scale=1\n")
    result = drivercal.calibrate(header, [cells / "sstdrv.spice", cells / "rxterm.spice"],
                                 VDD, tmp_path / "run")
    # the channel file's DC resistance is 20 segments of 0.15 ohm
    assert result["channel_ohm"] == pytest.approx(3.0, abs=0.01)
    # at typical the termination is 50 ohm, so VDD/2 and the line agree
    assert result["low_v"] == pytest.approx(VDD / 2, abs=0.003)
    assert result["source_ohm"] == pytest.approx(50.0, abs=1.5)
    assert result["pulldown_ohm"] + result["channel_ohm"] == pytest.approx(50.0, abs=1.5)
    assert 40.0 < result["pullup_ohm"] < 55.0
    lows = [level["low_v"] for level in result["codes"]]
    assert all(later < earlier for earlier, later in zip(lows, lows[1:]))
