# ----------------------------------------------------------------------------
# test_cellcount.py  asap7 cell count of the logic tops
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cellcount  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "cells_known.sv"

STAT = """
7. Printing statistics.

=== tiny ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       21        - wires
       42        - wire bits
        5        - ports
       26        - port bits
       32    6.648 cells
        8    3.033   DFFASRHQNx1_ASAP7_75t_R
        8    2.916   DFFHQx4_ASAP7_75t_R
       16      0.7   INVx1_ASAP7_75t_R

   Chip area for module '\\tiny': 6.648480
     of which used for sequential elements: 5.948640 (89.47%)
"""


# ----------------------------------------------------------------------------
# Stat report
# ----------------------------------------------------------------------------

def test_stat_count_read():
    assert cellcount.parse_stat(STAT, "tiny") == 32


@pytest.mark.parametrize("change", [
    lambda text: text.replace("=== tiny ===", "=== other ==="),
    lambda text: text.replace("32    6.648 cells", "31    6.648 cells"),
    lambda text: text.replace("16      0.7   INVx1", "61      0.7   INVx1"),
    lambda text: text.replace("DFFHQx4_ASAP7_75t_R", "$_DFF_P_"),
    lambda text: text.replace("32    6.648 cells", "thirty-two cells"),
    lambda text: text.replace("   Chip area for module '\\tiny': 6.648480\n", ""),
    lambda text: text.replace("        8    3.033   DFFASRHQNx1", "        8    3.033   DFFASRHQNx1 garbled"),
    lambda text: text + text,
    lambda text: "",
])
def test_stat_garbled(change):
    with pytest.raises(cellcount.CellCountError):
        cellcount.parse_stat(change(STAT), "tiny")


def test_a_section_of_zero_cells_fails():
    text = ("=== empty ===\n\n        0        0 cells\n\n"
            "   Chip area for module '\\empty': 0.000000\n")
    with pytest.raises(cellcount.CellCountError):
        cellcount.parse_stat(text, "empty")


# ----------------------------------------------------------------------------
# Report of both dies
# ----------------------------------------------------------------------------

def test_both_dies_reported_in_order():
    lines = cellcount.report_lines({"cerd2d_tx": 7123, "cerd2d_rx": 23456}, ["cerd2d_rx", "cerd2d_tx"])
    assert lines == ["cells cerd2d_rx 23456", "cells cerd2d_tx 7123"]


def test_a_die_without_count_fails():
    with pytest.raises(cellcount.CellCountError):
        cellcount.report_lines({"cerd2d_rx": 23456}, ["cerd2d_rx", "cerd2d_tx"])


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(cellcount.CellCountError):
        cellcount.unpack_liberty(tmp_path / "lib")


def test_liberty_needs_the_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(cellcount.CellCountError):
        cellcount.unpack_liberty(tmp_path / "lib")


# ----------------------------------------------------------------------------
# Synthesis of small tops with known counts
# ----------------------------------------------------------------------------

def test_known_tops_through_the_script(tmp_path):
    report = tmp_path / "cells.txt"
    code = cellcount.main(["--build", str(ROOT / "build"), "--report", str(report),
                           "--top", "known_reset_register", "--top", "known_register", str(KNOWN)])
    assert code == 0
    assert report.read_text().splitlines() == ["cells known_reset_register 24",
                                               "cells known_register 16"]


def test_yosys_failure_leaves_no_report(tmp_path):
    report = tmp_path / "cells.txt"
    report.write_text("cells known_register 16\n")
    code = cellcount.main(["--build", str(ROOT / "build"), "--report", str(report),
                           "--top", "known_register", "--top", "no_such_top", str(KNOWN)])
    assert code != 0
    assert not report.exists()
