# ----------------------------------------------------------------------------
# test_flow.py  Flow bench parsing, OpenSTA session and worst-die picking
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
NLDM = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
SLOW_LIBERTY = [str(NLDM / "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"),
                str(NLDM / "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz")]


# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------

def test_route_count_read():
    assert flow.parse_route(json.dumps({flow.DRC_METRIC: 3, "other": 1})) == 3
    assert flow.parse_route(json.dumps({flow.DRC_METRIC: 0})) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__wirelength": 5}),
                                  json.dumps({flow.DRC_METRIC: "none"}), json.dumps([3])])
def test_route_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route(text)


# ----------------------------------------------------------------------------
# Session output
# ----------------------------------------------------------------------------

SESSION = """Units
 time 1ps
 capacitance 1fF
clock clk 1280.000000
clock fwd_clk16 640.000000
worst slack max -12.500
worst slack min 31.250
"""


def test_session_read():
    timing = flow.parse_timing(SESSION)
    assert timing["setup_ps"] == pytest.approx(-12.5)
    assert timing["hold_ps"] == pytest.approx(31.25)
    assert timing["periods_ns"] == {"clk": pytest.approx(1.28), "fwd_clk16": pytest.approx(0.64)}


@pytest.mark.parametrize("text", [
    "",
    SESSION.replace("worst slack min 31.250\n", ""),
    SESSION.replace("-12.500", "INF"),
    SESSION.replace("-12.500", "1e+30"),
    SESSION.replace("31.250", "abc"),
    SESSION.replace("time 1ps", "time 1ns"),
    "\n".join(line for line in SESSION.splitlines() if not line.startswith("clock")),
])
def test_session_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


# ----------------------------------------------------------------------------
# Derate as written back by OpenSTA
# ----------------------------------------------------------------------------

def test_derate_read():
    both = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.parse_derate(both) == pytest.approx(5.0)
    assert flow.parse_derate("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") \
        == pytest.approx(3.0)
    assert flow.parse_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n") \
        == pytest.approx(3.0)


def test_derate_missing_counts_zero():
    assert flow.parse_derate("create_clock -name clk -period 1280 [get_ports clk]\n") == 0
    assert flow.parse_derate("set_timing_derate -early 0.9500\n") == 0
    assert flow.parse_derate("set_timing_derate -cell_delay -early 0.95\n"
                             "set_timing_derate -cell_delay -late 1.05\n") == 0
    split = ("set_timing_derate -cell_delay -early 0.9500\n"
             "set_timing_derate -net_delay -early 0.9500\n"
             "set_timing_derate -cell_delay -late -data 1.0700\n"
             "set_timing_derate -net_delay -late 1.0300\n")
    assert flow.parse_derate(split) == 0
    split += "set_timing_derate -cell_delay -late -clock 1.0400\n"
    assert flow.parse_derate(split) == pytest.approx(3.0)


def test_derate_on_objects_left_out():
    text = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
            "set_timing_derate -late 1.0100 [get_cells {u1}]\n")
    assert flow.parse_derate(text) == pytest.approx(5.0)


@pytest.mark.parametrize("line", ["set_timing_derate -early", "set_timing_derate -early -late 1.05",
                                  "set_timing_derate -early -sideways 0.95",
                                  "set_timing_derate -late 1.05x"])
def test_derate_garbled_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_derate(line + "\n")


# ----------------------------------------------------------------------------
# Worst of both dies
# ----------------------------------------------------------------------------

def die_result(violations, setup, hold, derate=5.0, word=1.28, serial=0.64, names=("clk", "clk16")):
    def timing(setup, hold):
        return {"setup_ps": setup, "hold_ps": hold, "derate_pct": derate,
                "periods_ns": {names[0]: word, names[1]: serial}}
    return {"violations": violations, "slow": timing(setup, hold), "fast": timing(setup + 100, hold - 5)}


def test_worst_die_both_orders():
    receive = die_result(2, -40.0, 12.0, derate=5.0, word=1.28, serial=0.64, names=("clk", "fwd_clk16"))
    receive["slow"]["periods_ns"]["fwd_clk32"] = 1.30
    receive["fast"]["periods_ns"]["fwd_clk32"] = 1.28
    transmit = die_result(0, 25.0, 8.0, derate=4.0, word=1.25, serial=0.66)
    for order in (("cerd2d_rx", "cerd2d_tx"), ("cerd2d_tx", "cerd2d_rx")):
        results = {die: {"cerd2d_rx": receive, "cerd2d_tx": transmit}[die] for die in order}
        figures = flow.combine(results)
        assert figures["route_violations"] == 2
        assert figures["setup_slack_slow_ps"] == -40.0
        assert figures["setup_slack_fast_ps"] == 60.0
        assert figures["hold_slack_slow_ps"] == 8.0
        assert figures["hold_slack_fast_ps"] == 3.0
        assert figures["word_period_ns"] == pytest.approx(1.30)
        assert figures["serial_period_ns"] == pytest.approx(0.66)
        assert figures["derate_pct"] == 4.0


def test_missing_die_or_clock_fails():
    transmit = die_result(0, 25.0, 8.0)
    with pytest.raises(flow.FlowError):
        flow.combine({"cerd2d_tx": transmit})
    receive = die_result(0, 25.0, 8.0, names=("clk", "fwd_clk16"))
    with pytest.raises(flow.FlowError, match="fwd_clk32"):
        flow.combine({"cerd2d_rx": receive, "cerd2d_tx": transmit})


def test_missing_files_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="netlist"):
        flow.die_files("cerd2d_rx", build=tmp_path)


def test_liberty_list_read(tmp_path):
    library = tmp_path / "a.lib"
    library.write_text("library (a) { }\n")
    assert flow.parse_print(f"SLOW_LIB_FILES: {library}\n", "SLOW_LIB_FILES") == [str(library)]
    with pytest.raises(flow.FlowError):
        flow.parse_print("SLOW_LIB_FILES:\n", "SLOW_LIB_FILES")
    with pytest.raises(flow.FlowError):
        flow.parse_print(f"SLOW_LIB_FILES: {tmp_path / 'none.lib'}\n", "SLOW_LIB_FILES")


# ----------------------------------------------------------------------------
# One OpenSTA session on a two-register netlist
# ----------------------------------------------------------------------------

def session(tmp_path, name, sdc_text):
    sdc = tmp_path / f"{name}.sdc"
    sdc.write_text(sdc_text)
    files = {"netlist": CASES / "pair.v", "spef": CASES / "pair.spef", "sdc": sdc}
    return flow.run_session("pair", name, files, SLOW_LIBERTY, tmp_path)


def test_session_known_answers(tmp_path):
    sdc = (CASES / "pair.sdc").read_text()
    base = session(tmp_path, "base", sdc)
    longer = session(tmp_path, "longer", sdc.replace("-period 300 [get_ports clk]",
                                                     "-period 400 [get_ports clk]"))
    plain = session(tmp_path, "plain", "\n".join(line for line in sdc.splitlines()
                                                 if "derate" not in line) + "\n")

    # a period 100 ps longer gives exactly 100 ps more setup slack and the same hold
    assert longer["setup_ps"] - base["setup_ps"] == pytest.approx(100, abs=0.01)
    assert longer["hold_ps"] == pytest.approx(base["hold_ps"], abs=0.01)
    assert base["periods_ns"] == {"clk": pytest.approx(0.3), "half": pytest.approx(0.6)}
    assert longer["periods_ns"]["clk"] == pytest.approx(0.4)

    # the derate costs setup and hold slack, and is read back as 5 %
    assert base["derate_pct"] == pytest.approx(5.0)
    assert plain["derate_pct"] == 0
    assert plain["setup_ps"] > base["setup_ps"] + 1
    assert plain["hold_ps"] > base["hold_ps"] + 1
    assert -200 < base["setup_ps"] < 300 and -50 < base["hold_ps"] < 200


def test_session_bad_sdc_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        session(tmp_path, "bad", "create_clock -name clk -period 300 [get_ports nowhere]\n"
                "set_bogus_command 1\n")
