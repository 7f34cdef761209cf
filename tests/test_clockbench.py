# ----------------------------------------------------------------------------
# test_clockbench.py  Known-answer tests of the clock path measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clockbench                                      # noqa: E402
import clkdcd                                          # noqa: E402
import deskew                                          # noqa: E402
import modelblocks                                     # noqa: E402
from clockbench import ClockError                      # noqa: E402

PS     = 1e-12
PERIOD = 80.0                  # ps
EDGE   = 16.0                  # ps, 0 to 100 %
STEP   = 0.25                  # ps


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def trapezoid(t_ps, rises, falls, low, high):
    """A clock that crosses its mid level at the given rising and falling
    times, with linear edges of EDGE ps."""
    corners = [(0.0, low)]
    events = sorted([(time, +1) for time in rises] + [(time, -1) for time in falls])
    level = low
    for time, direction in events:
        target = high if direction > 0 else low
        corners += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    corners.append((t_ps[-1] + EDGE, level))
    times, values = zip(*corners)
    return np.interp(t_ps, times, values)


def pair(t_ps, rises, falls, swing):
    """Differential pair about 0.5 V, and its difference."""
    plus = trapezoid(t_ps, rises, falls, 0.5 - swing / 2, 0.5 + swing / 2)
    minus = 1.0 - plus
    return plus, minus


def table_data(delay_of_code, swing_of_code, schedule, stop_ps, pad_offset=2.0):
    """Stage waveforms of a stepped run.

    Each stage adds an equal share of the code's delay, taken at the time
    the pad edge arrives, and the pins swing swing_of_code(code).
    """
    t_ps = np.arange(0.0, stop_ps + STEP / 2, STEP)
    starts = [start for start, _ in schedule]

    def code_at(moment):
        index = max(0, int(np.searchsorted(starts, moment, side="right")) - 1)
        return schedule[index][1]

    pad_rises = np.arange(pad_offset, stop_ps, PERIOD)
    pad_falls = pad_rises + PERIOD / 2
    count = len(clockbench.STAGES)
    data = {"time": t_ps * PS}
    for stage in range(count):
        share = stage / (count - 1)
        rises = [edge + share * delay_of_code(code_at(edge)) for edge in pad_rises]
        falls = [edge + share * delay_of_code(code_at(edge)) for edge in pad_falls]
        plus, minus = pair(t_ps, rises, falls, 0.4)
        data[f"stage{stage}"] = plus - minus
    rises = [edge + delay_of_code(code_at(edge)) for edge in pad_rises]
    falls = [edge + delay_of_code(code_at(edge)) for edge in pad_falls]
    swings = [swing_of_code(code_at(edge)) for edge in pad_rises]
    # piecewise swing: each period keeps the swing of its rising pad edge
    plus = np.zeros_like(t_ps)
    for k, (rise, swing) in enumerate(zip(rises, swings)):
        part_plus, _ = pair(t_ps, rises, falls, swing)
        span = (t_ps >= rise - PERIOD / 2) & (t_ps < rise + PERIOD / 2)
        plus[span] = part_plus[span]
    plus[t_ps < rises[0] - PERIOD / 2] = 0.5
    data["ckp"] = plus
    data["ckn"] = 1.0 - plus
    return data


def windows_of(period, dwell=clockbench.TABLE_DWELL):
    schedule = clockbench.table_schedule(period, dwell)
    return [(schedule[1][0] - dwell * period, 0)] + schedule[1:]


# ----------------------------------------------------------------------------
# Corner environment
# ----------------------------------------------------------------------------

def corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"CORNER": "tt", "PROCESS": "tt", "DIR": str(tmp_path),
              "HEADER": str(header), "NETLIST": str(netlist), "VDD": "0.7",
              "TEMP": "25", "RES_SCALE": "1", "CAP_SCALE": "1", "WIRE_CAP": "1.5e-16",
              "WIRE_SCALE": "1", "VT_SIGMA_1FIN": "0.012", "RJ_RMS_PS": "0.5",
              "RATE_GBPS": "25", "AGGRESSOR_UI": "0", "SEED": ""}
    return {f"SIGNOFF_{name}": value for name, value in values.items()}


def test_corner_env_reads_numbers(tmp_path):
    env = clockbench.corner_env(corner(tmp_path))
    assert env["vdd"] == 0.7
    assert env["vt_sigma_1fin"] == 0.012
    assert env["period_ps"] == pytest.approx(80.0)


@pytest.mark.parametrize("name", ["VDD", "NETLIST", "VT_SIGMA_1FIN", "RATE_GBPS"])
def test_corner_env_missing_variable_fails(tmp_path, name):
    environ = corner(tmp_path)
    del environ[f"SIGNOFF_{name}"]
    with pytest.raises(ClockError):
        clockbench.corner_env(environ)


@pytest.mark.parametrize("value", ["0.7V", "nan", ""])
def test_corner_env_garbled_number_fails(tmp_path, value):
    environ = corner(tmp_path)
    environ["SIGNOFF_VDD"] = value
    with pytest.raises(ClockError):
        clockbench.corner_env(environ)


def test_corner_env_missing_netlist_fails(tmp_path):
    environ = corner(tmp_path)
    environ["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    with pytest.raises(ClockError):
        clockbench.corner_env(environ)


# ----------------------------------------------------------------------------
# Edge chain and code table
# ----------------------------------------------------------------------------

def test_chain_resolves_delays_beyond_one_period():
    # four stages of 30 ps: 120 ps in all, more than the 80 ps period
    rising = [np.arange(0.0, 2000.0, PERIOD) + 30.0 * k for k in range(5)]
    times = clockbench.chain(rising, 400.0)
    assert times[-1] - times[0] == pytest.approx(120.0)


def test_chain_lost_edge_fails():
    rising = [np.array([0.0, 80.0]), np.array([10.0, 90.0]), np.array([5.0])]
    with pytest.raises(ClockError):
        clockbench.chain(rising, 80.0)


@pytest.mark.parametrize("dwell", [clockbench.TABLE_DWELL, 10])
def test_table_known_delays_and_swings(dwell):
    windows = windows_of(PERIOD, dwell)
    stop = windows[-1][0] + dwell * PERIOD + PERIOD
    delay = lambda code: 60.0 + 0.9 * code           # noqa: E731
    swing = lambda code: 0.45 - 0.002 * code         # noqa: E731
    data = table_data(delay, swing, windows, stop)
    delays, swings = clockbench.table_from(data, windows, PERIOD, dwell)
    assert len(delays) == 64
    assert np.allclose(delays, [delay(code) for code in range(64)], atol=0.02)
    assert np.allclose(swings, [swing(code) for code in range(64)], atol=1e-3)


def test_table_reads_the_rising_edge():
    # a high time 6 ps short moves the falling edges only
    windows = windows_of(PERIOD)[:4]
    stop = windows[-1][0] + clockbench.TABLE_DWELL * PERIOD + PERIOD
    t_ps = np.arange(0.0, stop + STEP / 2, STEP)
    data = {"time": t_ps * PS}
    pad_rises = np.arange(2.0, stop, PERIOD)
    for stage in range(len(clockbench.STAGES)):
        rises = pad_rises + 5.0 * stage
        falls = rises + PERIOD / 2 - 6.0 * (stage > 0)
        plus, minus = pair(t_ps, rises, falls, 0.4)
        data[f"stage{stage}"] = plus - minus
        if stage == len(clockbench.STAGES) - 1:
            data["ckp"], data["ckn"] = plus, minus
    delays, _ = clockbench.table_from(data, windows, PERIOD)
    assert np.allclose(delays, 55.0, atol=0.02)


def test_table_window_too_short_fails():
    # 150 ps through the loaded stages cannot finish in a two-period window
    windows = windows_of(PERIOD)[:3]
    stop = windows[-1][0] + clockbench.TABLE_DWELL * PERIOD + 2 * PERIOD
    data = table_data(lambda code: 180.0, lambda code: 0.4, windows, stop)
    with pytest.raises(ClockError):
        clockbench.table_from(data, windows, PERIOD)


def test_table_flat_pins_fail():
    windows = windows_of(PERIOD)[:3]
    stop = windows[-1][0] + clockbench.TABLE_DWELL * PERIOD + PERIOD
    data = table_data(lambda code: 40.0, lambda code: 0.4, windows, stop)
    data["stage11"] = np.full_like(data["stage11"], -0.2)
    with pytest.raises(ClockError):
        clockbench.table_from(data, windows, PERIOD)


def test_swing_takes_the_smaller_pin():
    t_ps = np.arange(0.0, 400.0, STEP)
    plus = trapezoid(t_ps, [100.0, 180.0], [140.0, 220.0], 0.30, 0.70)
    minus = trapezoid(t_ps, [140.0, 220.0], [100.0, 180.0], 0.35, 0.65)
    swing = clockbench.swing_around(t_ps * PS, plus, minus, 180.0 * PS, PERIOD * PS)
    assert swing == pytest.approx(0.30, abs=1e-6)
    plus = trapezoid(t_ps, [100.0, 180.0], [140.0, 220.0], 0.32, 0.60)
    swing = clockbench.swing_around(t_ps * PS, plus, minus, 180.0 * PS, PERIOD * PS)
    assert swing == pytest.approx(0.28, abs=1e-6)


# ----------------------------------------------------------------------------
# Deskew figures
# ----------------------------------------------------------------------------

def test_deskew_figures_known_table():
    delays = [30.0 + 0.8 * code for code in range(64)]
    swings = [0.45 - 0.001 * code for code in range(64)]
    figures = deskew.figures(delays, swings)
    assert figures["range_ps"] == pytest.approx(50.4)
    assert figures["max_step_ps"] == pytest.approx(0.8)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["swing_code63_v"] == pytest.approx(0.387)
    assert figures["swing_min_v"] == pytest.approx(0.387)


def test_deskew_figures_count_a_crossed_pair():
    delays = [30.0 + 0.8 * code for code in range(64)]
    delays[1], delays[2] = delays[2], delays[1]
    delays[40] = delays[39]
    figures = deskew.figures(delays, [0.4] * 64)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["max_step_ps"] == pytest.approx(1.6)


def test_deskew_figures_largest_step_either_way():
    rising = [0.8 * code for code in range(64)]
    rising[10:] = [value + 2.0 for value in rising[10:]]
    falling = list(rising)
    falling[20:] = [value - 4.5 for value in falling[20:]]
    assert deskew.figures(rising, [0.4] * 64)["max_step_ps"] == pytest.approx(2.8)
    assert deskew.figures(falling, [0.4] * 64)["max_step_ps"] == pytest.approx(3.7)


def test_deskew_figures_short_table_fails():
    with pytest.raises(ClockError):
        deskew.figures([1.0] * 63, [0.4] * 63)


# ----------------------------------------------------------------------------
# Duty-cycle error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [1.5, -1.5, 0.0])
def test_duty_error_sign_and_size(error):
    t_ps = np.arange(0.0, 2000.0, STEP)
    rises = np.arange(20.0, 2000.0, PERIOD)
    falls = rises + PERIOD / 2 + error
    plus, minus = pair(t_ps, rises, falls, 0.4)
    errors, drifts = clockbench.duty_errors_from(t_ps * PS, plus - minus,
                                                 [(0.0, 1000.0), (1000.0, 1990.0)], PERIOD)
    assert errors == pytest.approx([error, error], abs=0.01)
    assert max(drifts) < 0.01


def test_duty_error_reads_the_end_of_each_window():
    t_ps = np.arange(0.0, 2000.0, STEP)
    rises = np.arange(20.0, 2000.0, PERIOD)
    falls = rises + PERIOD / 2 + np.where(rises < 600.0, 4.0, 1.0)
    plus, minus = pair(t_ps, rises, falls, 0.4)
    errors, drifts = clockbench.duty_errors_from(t_ps * PS, plus - minus,
                                                 [(0.0, 1990.0)], PERIOD)
    assert errors == pytest.approx([1.0], abs=0.01)
    assert drifts == pytest.approx([0.0], abs=0.01)


def test_duty_error_drift_of_an_unsettled_window():
    # the high time still falls by 0.05 ps a period at the end of the window
    t_ps = np.arange(0.0, 2000.0, STEP)
    rises = np.arange(20.0, 2000.0, PERIOD)
    falls = rises + PERIOD / 2 + 2.0 - 0.05 * np.arange(len(rises))
    plus, minus = pair(t_ps, rises, falls, 0.4)
    errors, drifts = clockbench.duty_errors_from(t_ps * PS, plus - minus,
                                                 [(0.0, 1990.0)], PERIOD)
    periods = len(rises[rises + PERIOD / 2 < 1990.0])
    assert errors[0] == pytest.approx(2.0 - 0.05 * (periods - 1.5), abs=0.02)
    assert drifts[0] == pytest.approx(0.05 * (clockbench.DCD_SPAN - 1), abs=0.01)


def test_duty_error_flat_input_fails():
    t_ps = np.arange(0.0, 2000.0, STEP)
    with pytest.raises(ClockError):
        clockbench.duty_errors_from(t_ps * PS, np.full_like(t_ps, 0.1),
                                    [(0.0, 1990.0)], PERIOD)


def test_duty_error_too_few_periods_fails():
    t_ps = np.arange(0.0, 2000.0, STEP)
    rises = np.arange(20.0, 2000.0, PERIOD)
    plus, minus = pair(t_ps, rises, rises + PERIOD / 2, 0.4)
    with pytest.raises(ClockError):
        clockbench.duty_errors_from(t_ps * PS, plus - minus, [(0.0, 250.0)], PERIOD)


def test_duty_error_divided_clock_fails():
    # a clock at half the rate has high times of a whole period
    t_ps = np.arange(0.0, 3000.0, STEP)
    rises = np.arange(20.0, 3000.0, 2 * PERIOD)
    plus, minus = pair(t_ps, rises, rises + PERIOD, 0.4)
    with pytest.raises(ClockError):
        clockbench.duty_errors_from(t_ps * PS, plus - minus, [(0.0, 2990.0)], PERIOD)


def test_dcd_schedule_holds_the_first_code_longest():
    windows = clockbench.dcd_schedule([63, 32, 0], PERIOD)
    assert [code for _, _, code in windows] == [63, 32, 0]
    assert windows[0] == (0.0, clockbench.DCD_FIRST * PERIOD, 63)
    assert windows[1][0] == windows[0][1]
    assert windows[2][1] - windows[2][0] == clockbench.DCD_LATER * PERIOD


def test_dcd_3sigma_known_sample():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    sigma = np.std(values, ddof=1)
    assert sigma == pytest.approx(1.5811388)
    assert clockbench.dcd_3sigma(values) == pytest.approx(3.0 + 3 * 1.5811388)
    assert clockbench.dcd_3sigma([-value for value in values]) == pytest.approx(
        3.0 + 3 * 1.5811388)


def test_dcd_3sigma_mean_against_spread():
    # mean 0.2, sigma 0.1: the upper bound 0.5 is the figure, not 0.1
    assert clockbench.dcd_3sigma([0.1, 0.2, 0.3]) == pytest.approx(0.5)
    assert clockbench.dcd_3sigma([-0.1, -0.2, -0.3]) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0]]])
def test_dcd_3sigma_bad_sample_fails(values):
    with pytest.raises(ClockError):
        clockbench.dcd_3sigma(values)


def test_worst_code_in_both_orders():
    assert clockbench.worst({0: 0.8, 32: 1.1, 63: 1.7}) == (63, 1.7)
    assert clockbench.worst({0: 1.7, 32: 1.1, 63: 0.8}) == (0, 1.7)
    with pytest.raises(ClockError):
        clockbench.worst({})


def test_clkdcd_reads_three_codes():
    assert sorted(clkdcd.CODES) == [0, 32, 63]
    assert len(list(clkdcd.SEEDS)) == 30


# ----------------------------------------------------------------------------
# Logs and files
# ----------------------------------------------------------------------------

def test_check_log_needs_the_end():
    clockbench.check_log(f"Circuit: x\n{clockbench.DONE}\n")
    # gmin stepping warns of a singular matrix on its way and then completes
    clockbench.check_log("Warning: singular matrix:  check node n.x#t\n"
                         f"Note: Dynamic gmin stepping completed\n{clockbench.DONE}\n")
    with pytest.raises(ClockError):
        clockbench.check_log("Circuit: x\nNo. of Data Rows : 12\n")


@pytest.mark.parametrize("line", ["Error: timestep too small", "doAnalyses: TRAN:  failed",
                                  "simulation(s) aborted"])
def test_check_log_abort_fails(line):
    with pytest.raises(ClockError):
        clockbench.check_log(f"{line}\n{clockbench.DONE}\n")


def test_load_cut_transient_fails(tmp_path):
    rows = ["time stage11 ckp ckn"]
    rows += [f"{k * 1e-12:.6e} 0.1 0.6 0.4" for k in range(100)]
    (tmp_path / "cut.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(ClockError):
        clockbench.load(tmp_path, "cut.dat", ["stage11", "ckp", "ckn"], 1000.0)
    data = clockbench.load(tmp_path, "cut.dat", ["stage11", "ckp", "ckn"], 99.0)
    assert len(data["time"]) == 100


def test_load_garbled_file_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("time stage11\n0 0.1\n1e-12 x\n")
    with pytest.raises(ClockError):
        clockbench.load(tmp_path, "bad.dat", ["stage11"], 1.0)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

LATCH = """.subckt cmllatch vdd vss vcm d db ck ckb q qb
N1 qb d track vss nmos_slvt nfin=20
N2 q db track vss nmos_slvt nfin=20
.ends
"""

MASTER = """.subckt cmlmaster vdd vss vcm d db ck ckb q qb
N1 qb d track vss nmos_slvt nfin=80
N2 q db track vss nmos_slvt nfin=80
.ends
"""


def test_cell_text_gives_every_latch_its_own_subckt(tmp_path):
    environ = corner(tmp_path)
    Path(environ["SIGNOFF_NETLIST"]).write_text(".subckt biasgen a b\nN1 a a b b nmos_lvt "
                                                "nfin=4\n.ends\n" + LATCH + MASTER)
    env = clockbench.corner_env(environ)
    text = clockbench.cell_text(env)
    for side in ("even", "odd"):
        assert f".subckt cmlmaster_{side}_master " in text
        assert f".subckt cmllatch_{side}_slave " in text
        assert f".subckt cmllatch_{side}_master " not in text
    assert ".subckt cmllatch " not in text and ".subckt cmlmaster " not in text
    # each cell's copies stand where the cell stood, so the seeded draws of
    # the clock path keep their order
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == ["biasgen", "cmllatch_even_slave", "cmllatch_odd_slave",
                     "cmlmaster_even_master", "cmlmaster_odd_master"]
    samplers = clockbench.sampler_text(env)
    assert ".subckt cmlsamp_even " in samplers and ".subckt cmlsamp_odd " in samplers
    assert "cmlmaster_even_master" in samplers and "cmllatch_odd_slave" in samplers
    assert "nfin" not in samplers
    path = clockbench.write_cells(env, tmp_path, "seed", 3)
    assert path.read_text().count("delvtrand=") == 9


def test_cell_text_needs_the_master_cell(tmp_path):
    environ = corner(tmp_path)
    Path(environ["SIGNOFF_NETLIST"]).write_text(LATCH)
    with pytest.raises(ClockError, match="no cmlmaster subckt"):
        clockbench.cell_text(clockbench.corner_env(environ))


def test_sampler_copies_serve_both_benches(tmp_path):
    # the clock decks and the model's sampler decks take their copies from
    # one reader, named alike
    cells = tmp_path / "cells.spice"
    cells.write_text(LATCH + MASTER)
    copies = clockbench.sampler_copies(cells.read_text(), ["even", "3"])
    assert [sampler.splitlines()[0].split()[1] for sampler, _ in copies] == ["cmlsamp_even",
                                                                            "cmlsamp_3"]
    for (sampler, latches), name in zip(copies, ["even", "3"]):
        assert [(role, cell) for role, cell, _ in latches] == [("master", "cmlmaster"),
                                                               ("slave", "cmllatch")]
        for role, cell, text in latches:
            assert text.startswith(f".subckt {cell}_{name}_{role} ")
            assert f" {cell}_{name}_{role}\n" in sampler
    (sampler, latches), = clockbench.sampler_copies(cells.read_text(), ["0"])
    text = modelblocks.sampler_copies({"netlist": str(cells)}, 1)
    assert text == "".join(latch for _, _, latch in latches) + sampler


def b_level(lines, name, t_ps):
    """Value of the B source name among deck lines at the times t_ps."""
    first = next(index for index, line in enumerate(lines) if line.split()[0] == name)
    expression = lines[first].split("V=", 1)[1]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        expression += line[1:].strip()
    scope = {"time": np.asarray(t_ps, dtype=float) * PS, "tanh": np.tanh}
    return eval(expression, {"__builtins__": {}}, scope) * np.ones(np.shape(t_ps))


def test_code_sources_set_the_thermometer_lines():
    env = {"vdd": 0.7}
    lines = clockbench.code_sources(env, [(0.0, 5), (100.0, 6), (200.0, 4)])
    sources = [line.split() for line in lines if line.startswith("B")]
    assert len(sources) == 63 and sources[5][:3] == ["Btherm6", "therm6", "0"]
    t = np.array([0.0, 90.0, 105.0, 130.0, 185.0, 205.0, 260.0])
    # line 6 rises when the code reaches 6 and falls when it drops to 4, each
    # change centred 5 ps after it starts
    assert b_level(lines, "Btherm6", t) == pytest.approx([0, 0, 0.35, 0.7, 0.7, 0.35, 0],
                                                         abs=1e-3)
    assert b_level(lines, "Btherm5", t) == pytest.approx([0.7] * 5 + [0.35, 0], abs=1e-3)
    assert b_level(lines, "Btherm1", t) == pytest.approx([0.7] * 7, abs=1e-9)
    assert b_level(lines, "Btherm7", t) == pytest.approx([0.0] * 7, abs=1e-9)
    # 10-90 % time of the 10 ps ramp
    fine = np.arange(95.0, 125.0, 0.01)
    level = b_level(lines, "Btherm6", fine)
    assert np.interp(0.63, level, fine) - np.interp(0.07, level, fine) == pytest.approx(8.0,
                                                                                       rel=1e-3)


def test_clock_source_sums_to_the_harmonics():
    env = {"vdd": 0.7, "period_ps": PERIOD}
    lines = clockbench.clock_source(env, "srcp", "padp", 1)
    t = np.arange(300.0, 460.0, 0.5)
    total = np.zeros_like(t)
    for line in lines[:-1]:
        args = line[line.index("SIN(") + 4:line.index(")")].split()
        offset, amplitude, frequency = float(args[0]), float(args[1]), float(args[2])
        delay = float(args[3].rstrip("p"))
        phase = np.radians(float(args[5]))
        running = t >= delay
        total += offset + np.where(running, amplitude * np.sin(
            2 * np.pi * frequency * (t - delay) * PS + phase), 0.0)
    wanted = 0.35 + sum(amplitude * 0.7 * np.sin(2 * np.pi * order * t / PERIOD
                                                 + np.radians(phase))
                        for order, (amplitude, phase) in clockbench.HARMONICS.items())
    assert np.allclose(total, wanted, atol=1e-4)
    assert lines[-1] == f"Rsrcp {lines[-2].split()[1]} padp 50"
