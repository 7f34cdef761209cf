# ----------------------------------------------------------------------------
# test_wirecap.py  Wire loads on leaf-cell netlists
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import wirecap  # noqa: E402

CELL = """** sch_path: cell.sch
.subckt cell vdd vss a
+ b q
*.PININFO vdd:B vss:B a:B
*+ b:B q:B
N1 q a mid vss nmos_rvt nfin=2
N2 mid b vss vss nmos_rvt nfin=2
R1 vdd q {res_scale* 1k }
.ends
"""


def test_every_net_but_the_supplies_gets_one_load():
    text, count = wirecap.add_wire_caps(CELL)
    loads = [line.split()[1] for line in text.splitlines() if line.startswith("Cwire_")]
    assert loads == ["a", "b", "q", "mid"]
    assert count == 4


def test_continued_ports_stay_on_the_subckt_line():
    text, _ = wirecap.add_wire_caps(CELL)
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [".subckt cell vdd vss a b q"]
    assert not any(line.startswith("+") for line in text.splitlines())


def test_an_unknown_element_fails():
    with pytest.raises(ValueError):
        wirecap.add_wire_caps(CELL.replace("R1 vdd q", "L1 vdd q"))


def test_two_subckts_of_one_name_fail():
    with pytest.raises(ValueError):
        wirecap.add_wire_caps(CELL + CELL)


def test_a_comment_continuation_never_joins_a_device_line():
    cell = CELL.replace("R1 vdd q {res_scale* 1k }", "R1 vdd q {res_scale* 1k }\n*+ stray note")
    text, _ = wirecap.add_wire_caps(cell)
    assert "R1 vdd q {res_scale* 1k }" in text.splitlines()
    assert "*+ stray note" in text.splitlines()


UNITS = """.subckt unit vdd vss a y
N1 y a m vss nmos_rvt nfin=2
N2 m a vss vss nmos_rvt nfin=2
.ends
.subckt cell vdd vss in out
X1 vdd vss in mid unit
X2 vdd vss mid out unit
.ends
"""


def test_a_unit_loads_only_its_inner_nets_and_the_cell_all_its_own():
    text, count = wirecap.add_wire_caps(UNITS)
    blocks = text.split(".ends")
    unit = [line.split()[1] for line in blocks[0].splitlines() if line.startswith("Cwire_")]
    cell = [line.split()[1] for line in blocks[1].splitlines() if line.startswith("Cwire_")]
    assert unit == ["m"]
    assert cell == ["in", "out", "mid"]
    assert count == 4


def test_two_top_subckts_fail():
    with pytest.raises(ValueError):
        wirecap.add_wire_caps(UNITS.replace("X2 vdd vss mid out unit", "")
                              + ".subckt other vdd vss a\nR1 a vss 1k\n.ends\n")
