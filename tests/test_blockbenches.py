# ----------------------------------------------------------------------------
# test_blockbenches.py  Known-answer tests of the block bench checks
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "blocks"))

import blockbench                                      # noqa: E402
import lanemeas                                        # noqa: E402
import rxstim                                          # noqa: E402
import txstim                                          # noqa: E402
from blockbench import BenchError                      # noqa: E402
from lanemeas import MeasureError                      # noqa: E402
from test_spicerun import fake_ngspice                  # noqa: E402

PS    = 1e-12
UI    = txstim.UI
STEP  = 0.5e-12
RISE  = 20e-12        # 0-100 %, so 12 ps from 20 to 80 %
FALL  = 30e-12        # 18 ps from 20 to 80 %
FIRST = 900e-12       # start of bit 0 in the synthetic transmitter data
END   = 7.2e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def nrz(bits, first, low, high, end=END):
    """Bit k holds from first + k*UI, with linear ramps of RISE and FALL
    centred on the boundaries."""
    levels = [high if bit else low for bit in bits]
    points = [(0.0, levels[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = first + k * UI
            ramp = RISE if bits[k] else FALL
            points.append((boundary - ramp / 2, levels[k - 1]))
            points.append((boundary + ramp / 2, levels[k]))
    points.append((max(end, points[-1][0] + UI), levels[-1]))
    times, values = zip(*points)
    t = np.arange(0.0, end + STEP / 2, STEP)
    return t, np.interp(t, times, values)


def write_wrdata(path, names, columns):
    """Text as ngspice wrdata writes it (wr_singlescale, wr_vecnames)."""
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def transmitter_data(path, bits=None, end=END):
    if bits is None:
        bits = txstim.sent_bits()
    t, far = nrz(bits, FIRST, 0.45, 0.65, end)
    _, pad = nrz(bits, FIRST, 0.35, 0.70, end)
    return write_wrdata(path, ["time", "v(far)", "v(pad)"], [t, far, pad])


# ----------------------------------------------------------------------------
# Transmitter: edge time
# ----------------------------------------------------------------------------

def test_edge_time_rise_and_fall():
    bits = [0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
    t, v = nrz(bits, 100 * PS, 0.0, 0.4, end=600 * PS)
    rise = txstim.edge_time(t, v, 0.0, 0.4, True)
    fall = txstim.edge_time(t, v, 0.0, 0.4, False)
    assert rise == pytest.approx(12 * PS, abs=0.3 * PS)
    assert fall == pytest.approx(18 * PS, abs=0.3 * PS)


def test_edge_time_scales_with_levels():
    bits = [1, 0, 1, 0, 1, 0]
    t, v = nrz(bits, 100 * PS, 0.5, 0.7, end=400 * PS)
    assert txstim.edge_time(t, v, 0.5, 0.7, True) == pytest.approx(12 * PS, abs=0.3 * PS)
    assert txstim.edge_time(t, v, 0.5, 0.7, False) == pytest.approx(18 * PS, abs=0.3 * PS)


def test_falling_edge_is_not_read_as_rising():
    t, v = nrz([1, 0], 100 * PS, 0.0, 0.4, end=300 * PS)
    assert txstim.edge_time(t, v, 0.0, 0.4, False) == pytest.approx(18 * PS, abs=0.3 * PS)
    with pytest.raises(MeasureError):
        txstim.edge_time(t, v, 0.0, 0.4, True)


def test_rising_edge_is_not_read_as_falling():
    t, v = nrz([0, 1], 100 * PS, 0.0, 0.4, end=300 * PS)
    assert txstim.edge_time(t, v, 0.0, 0.4, True) == pytest.approx(12 * PS, abs=0.3 * PS)
    with pytest.raises(MeasureError):
        txstim.edge_time(t, v, 0.0, 0.4, False)


def test_edge_slower_than_a_bit_fails():
    t = np.arange(0.0, 300 * PS, STEP)
    v = np.interp(t, [50 * PS, 250 * PS], [0.0, 0.4])
    with pytest.raises(MeasureError):
        txstim.edge_time(t, v, 0.0, 0.4, True)


def test_edge_time_rejects_flat_and_nan():
    t = np.arange(0.0, 300 * PS, STEP)
    with pytest.raises(MeasureError):
        txstim.edge_time(t, np.full_like(t, 0.3), 0.0, 0.4, True)
    v = np.interp(t, [100 * PS, 120 * PS], [0.0, 0.4])
    v[300] = np.nan
    with pytest.raises(MeasureError):
        txstim.edge_time(t, v, 0.0, 0.4, True)


# ----------------------------------------------------------------------------
# Transmitter: check
# ----------------------------------------------------------------------------

def test_check_known_answers(tmp_path, capsys):
    path = transmitter_data(tmp_path / "tx.dat")
    results = txstim.measure(path)
    far, pad = results["far"], results["pad"]
    assert far["errors"] == 0 and pad["errors"] == 0
    assert far["bits"] >= 127
    assert far["rise"] == pytest.approx(12 * PS, abs=0.5 * PS)
    assert far["fall"] == pytest.approx(18 * PS, abs=0.5 * PS)
    assert far["swing"] == pytest.approx(0.20, abs=0.002)
    assert pad["swing"] == pytest.approx(0.35, abs=0.002)
    assert far["vref"] == pytest.approx(0.55, abs=0.002)
    assert far["eye"].width_ui > 0.95
    assert pad["delay"] == pytest.approx(FIRST + UI / 2, abs=2 * PS)

    assert txstim.check(path) == 0
    out = capsys.readouterr().out
    assert "tx_errors        = 0" in out
    assert "rise_ps          = 12.0" in out
    assert "fall_ps          = 18.0" in out


def test_check_fails_inverted_data(tmp_path):
    path = transmitter_data(tmp_path / "tx.dat", 1 - txstim.sent_bits())
    assert txstim.measure(path)["far"]["errors"] > 0
    assert txstim.check(path) == 1


def test_check_counts_one_flipped_bit(tmp_path):
    bits = txstim.sent_bits().copy()
    bits[60] ^= 1
    path = transmitter_data(tmp_path / "tx.dat", bits)
    assert txstim.measure(path)["far"]["errors"] == 1
    assert txstim.check(path) == 1


def test_check_fails_short_run(tmp_path):
    path = transmitter_data(tmp_path / "tx.dat", end=2.0e-9)
    assert txstim.main(["txstim.py", "check", path]) == 1


def test_check_fails_missing_and_garbled_files(tmp_path):
    assert txstim.main(["txstim.py", "check", str(tmp_path / "none.dat")]) == 1

    good = Path(transmitter_data(tmp_path / "tx.dat")).read_text().split("\n")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(good[:500] + [" 1.0e-9  abc  0.5"] + good[501:]))
    assert txstim.main(["txstim.py", "check", str(garbled)]) == 1

    no_pad = tmp_path / "nopad.dat"
    rows = [" ".join(line.split()[:2]) for line in good if line.strip()]
    no_pad.write_text("\n".join(rows) + "\n")
    assert txstim.main(["txstim.py", "check", str(no_pad)]) == 1

    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(good)[:-40])
    assert txstim.main(["txstim.py", "check", str(cut)]) == 1


def test_usage_error_is_not_a_pass():
    assert txstim.main(["txstim.py"]) == 2
    assert rxstim.main(["rxstim.py", "check"]) == 2


# ----------------------------------------------------------------------------
# Receiver: stimulus
# ----------------------------------------------------------------------------

def pwl_value(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_rx_stimulus_levels_and_edges():
    bits = [0, 1, 1, 0, 1, 0, 0]
    points = rxstim.pwl_points(bits, UI, 10 * PS, 0.7)

    # The line starts at mid-swing and reaches bit 0 after half an edge.
    assert pwl_value(points, 0.0) == pytest.approx(0.35)
    assert pwl_value(points, 5 * PS) == pytest.approx(0.0)
    for n, bit in enumerate(bits[1:], start=1):
        assert pwl_value(points, n * UI) == pytest.approx(0.7 * bit)

    # mid-swing at the boundary, half a UI before each bit centre
    assert pwl_value(points, 0.5 * UI) == pytest.approx(0.35)
    assert pwl_value(points, 2.5 * UI) == pytest.approx(0.35)
    assert pwl_value(points, 0.5 * UI + 2.5 * PS) == pytest.approx(0.525)
    assert pwl_value(points, 2.5 * UI + 2.5 * PS) == pytest.approx(0.175)


def test_rx_stimulus_file_carries_prbs7(tmp_path):
    path = tmp_path / "rxstim.inc"
    rxstim.write_stimulus(path)
    lines = path.read_text().split("\n")
    assert lines[0].startswith("* generated by benches/blocks/rxstim.py")
    points = []
    for line in lines:
        if line.startswith("+ ") and line.strip() != "+ )":
            time, value = line[2:].split()
            points.append((float(time.rstrip("p")) * PS, float(value)))
    centres = np.maximum(rxstim.UI * np.arange(rxstim.BITS), rxstim.EDGE / 2)
    received = [pwl_value(points, time) > rxstim.VDD / 2 for time in centres]
    assert np.array_equal(np.array(received, dtype=np.int8), lanemeas.prbs7(rxstim.BITS))


# ----------------------------------------------------------------------------
# Receiver: check
# ----------------------------------------------------------------------------

GOOD = {"rx_complete": "1", "rx_errors": "0", "rx_bits": "144",
        "sampler_swing_mv": "414.261", "sampler_ckq_ps": "3.6194",
        "sampler_ckq_max_ps": "3.707", "rx_power_mw": "1.70461",
        "rxterm_power_mw": "2.41576", "ck_to_cmos_ps": "18.4578",
        "phe0_edge_ps": "0.4945"}


def rx_log(marker=True, drop=None, extra="", **values):
    figures = dict(GOOD, **values)
    lines = ["Circuit: cerd2d receiver", "vpadavg             =  5.274459e-01 from= 1.9e-09"]
    lines += [f"{name} = {value}" for name, value in figures.items() if name != drop]
    if extra:
        lines.append(extra)
    if marker:
        lines.append("rx transient done")
    return "\n".join(lines) + "\n"


def test_rx_check_passes_good_log(tmp_path, capsys):
    path = tmp_path / "rx.log"
    path.write_text(rx_log())
    assert rxstim.main(["rxstim.py", "check", str(path)]) == 0
    assert "rx_bits            = 144" in capsys.readouterr().out


@pytest.mark.parametrize("values", [{"rx_errors": "1"}, {"rx_errors": "2.000000e+00"},
                                    {"rx_complete": "0"}, {"rx_bits": "126"}])
def test_rx_check_fails_missed_target(values):
    assert rxstim.check_text(rx_log(**values)) == 1


@pytest.mark.parametrize("log", [
    rx_log(marker=False),
    rx_log(drop="rx_errors"),
    rx_log(rx_errors="nan"),
    rx_log(rx_errors="abc"),
    rx_log(rx_bits=""),
    rx_log(extra="rx_errors = 0"),
    rx_log(extra="doAnalyses: TRAN:  Timestep too small; time = 1e-9"),
    rx_log(extra="simulation aborted"),
    rx_log(extra="Error: no such vector v(qe9)"),
    "",
])
def test_rx_check_fails_bad_log(log):
    with pytest.raises(BenchError):
        rxstim.check_text(log)


def test_rx_check_missing_log(tmp_path):
    assert rxstim.main(["rxstim.py", "check", str(tmp_path / "rx.log")]) == 1


# ----------------------------------------------------------------------------
# Runner, with a stand-in for ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("output, code", [
    ("tx transient done\n", 1),
    ("doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n", 0),
    ("tx_power_mw = 1.2\n", 0),
    ("", 0),
])
def test_run_deck_fails_on_abort_or_exit(tmp_path, monkeypatch, output, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", output, code)
                       + os.pathsep + os.environ["PATH"])
    deck = tmp_path / "tx.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError):
        blockbench.run_deck(deck, tmp_path, txstim.MARKER)


def test_run_deck_passes_on_marker(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "tx_power_mw = 1.2\ntx transient done\n", 0)
                       + os.pathsep + os.environ["PATH"])
    deck = tmp_path / "tx.sp"
    deck.write_text("title\n.end\n")
    text = blockbench.run_deck(deck, tmp_path, txstim.MARKER)
    assert (tmp_path / "tx.log").is_file()
    assert blockbench.read_figures(text, ["tx_power_mw"]) == {"tx_power_mw": 1.2}


def test_run_deck_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "tx.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError):
        blockbench.run_deck(deck, tmp_path, txstim.MARKER)


# ----------------------------------------------------------------------------
# Corner settings
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path, monkeypatch):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    for process in ("TT", "SS", "FF"):
        (models / f"7nm_{process}.pm").write_text("* models\n")
    monkeypatch.setattr(blockbench, "KIT", tmp_path)
    return models


def test_typical_corner_is_the_old_deck_header(kit):
    lines = blockbench.corner_text(blockbench.corner_settings([])).split("\n")
    assert lines[1:4] == [".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f wire_scale=1",
                          f".include {kit / '7nm_TT.pm'}",
                          ".temp 25"]


def test_crossed_corner_text(kit):
    corner = blockbench.corner_settings(["process=ss", "temp=-40", "vdd=0.665",
                                         "res_scale=0.85", "cap_scale=1.15"])
    assert corner == {"process": "ss", "vdd": 0.665, "temp": -40.0, "res_scale": 0.85,
                      "cap_scale": 1.15, "wire_scale": 1.0}
    text = blockbench.corner_text(corner)
    assert ".param vdd=0.665 res_scale=0.85 cap_scale=1.15 wire_cap=0.15f wire_scale=1\n" in text
    assert f".include {kit / '7nm_SS.pm'}\n" in text
    assert ".temp -40\n" in text
    text = blockbench.corner_text(blockbench.corner_settings(["process=ff", "wire_scale=2"]))
    assert "7nm_FF.pm" in text and "wire_scale=2\n" in text


@pytest.mark.parametrize("words", [["temp"], ["temp="], ["temp=abc"], ["vdd=0"], ["vdd=-0.7"],
                                   ["vdd=nan"], ["cap_scale=inf"], ["process=xx"],
                                   ["process=TT"], ["fast=1"], ["vdd=0.7", "corner=ss"]])
def test_bad_corner_settings_fail(words):
    with pytest.raises(BenchError):
        blockbench.corner_settings(words)


def test_missing_models_fail(kit):
    (kit / "7nm_SS.pm").unlink()
    with pytest.raises(BenchError):
        blockbench.corner_text(blockbench.corner_settings(["process=ss"]))


def test_every_deck_takes_its_corner_from_the_corner_file():
    for name in ("tx", "rx", "clock", "deskew"):
        text = (BENCHES / "blocks" / f"{name}.sp").read_text()
        assert ".include ../../build/blocks/corner.inc" in text
        assert "7nm_" not in text and ".temp" not in text
        assert "vdd=0.7" not in text.replace(" ", "")


def test_run_settings_reach_the_bench():
    seen = []
    def run(corner):
        seen.append(corner)
        return 0
    assert blockbench.command_line(["txstim.py", "run", "process=ff", "temp=125"], "tx",
                                   run, None) == 0
    assert seen[0]["process"] == "ff" and seen[0]["temp"] == 125.0 and seen[0]["vdd"] == 0.7
    assert blockbench.command_line(["txstim.py", "run"], "tx", run, None) == 0
    assert seen[1] == blockbench.TYPICAL
    assert blockbench.command_line(["txstim.py", "run", "temp=hot"], "tx", run, None) == 2
    assert len(seen) == 2


def test_rx_stimulus_follows_the_supply(tmp_path):
    path = tmp_path / "rxstim.inc"
    rxstim.write_stimulus(path, 0.665)
    values = [float(line.split()[2]) for line in path.read_text().split("\n")
              if line.startswith("+ ") and line.strip() != "+ )"]
    assert max(values) == pytest.approx(0.665) and min(values) == 0.0
    assert values[0] == pytest.approx(0.3325)


# ----------------------------------------------------------------------------
# Clock path and deskew chain logs
# ----------------------------------------------------------------------------

def path_log(name, marker=True, drop=None, **values):
    figures = {figure: "1.5" for figure in blockbench.PATH_FIGURES[name]}
    figures["failed_measurements"] = "0"
    figures.update(values)
    lines = ["code 0 delay_ps 20.1 swing_v 0.41"]
    lines += [f"{figure} = {value}" for figure, value in figures.items() if figure != drop]
    if marker:
        lines.append(f"{name} transient done")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["clock", "deskew"])
def test_path_log_passes_and_fails(name, tmp_path, capsys):
    assert blockbench.check_path_text(name, path_log(name, delay_code0_ps="31.25")) == 0
    assert "delay_code0_ps       = 31.25" in capsys.readouterr().out
    assert blockbench.check_path_text(name, path_log(name, failed_measurements="1")) == 1
    for text in (path_log(name, marker=False), path_log(name, drop="delay_code63_ps"),
                 path_log(name, delay_code0_ps="nan"), path_log("deskew" if name == "clock"
                                                                 else "clock")):
        with pytest.raises(BenchError):
            blockbench.check_path_text(name, text)
    good = tmp_path / f"{name}.log"
    good.write_text(path_log(name))
    assert blockbench.main(["blockbench.py", name, "check", str(good)]) == 0
    assert blockbench.main(["blockbench.py", name, "check", str(tmp_path / "none.log")]) == 1


def test_path_usage_errors():
    assert blockbench.main(["blockbench.py"]) == 2
    assert blockbench.main(["blockbench.py", "lane", "run"]) == 2
    assert blockbench.main(["blockbench.py", "clock", "stim", "x.inc"]) == 2
    assert blockbench.main(["blockbench.py", "deskew", "run", "vdd=low"]) == 2
