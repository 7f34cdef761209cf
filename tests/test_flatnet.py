# ----------------------------------------------------------------------------
# test_flatnet.py  Built cells against their flattened forms
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flatnet  # noqa: E402

FORMS = sorted((ROOT / "tests" / "cases" / "flat").glob("*.flat"))
BUILT = ROOT / "build" / "cells"

FLAT = """.subckt cell vdd vss in out
N1 mid in vss vss nmos_rvt nfin=2
N2 out mid vss vss nmos_rvt nfin=2
R1 vdd mid {res_scale* 1k }
R2 out vdd {res_scale* 1k }
C1 mid vss {cap_scale* 2f }
.ends
"""

UNITS = """.subckt stage vdd vss a y
N1 y a vss vss nmos_rvt nfin=2
R1 vdd y {res_scale* 1k }
.ends
.subckt cell vdd vss in out
X1 vdd vss in inner stage
X2 vdd vss inner out stage
C9 vss inner {cap_scale*2f}
.ends
"""


def form(text):
    return flatnet.canonical(text)


def test_units_flatten_to_the_flat_cell():
    assert form(UNITS) == form(FLAT)


def test_inner_names_do_not_matter():
    assert form(FLAT.replace("mid", "n7")) == form(FLAT)


def test_ports_and_sizes_do_matter():
    assert form(FLAT.replace("N2 out mid", "N2 mid out")) != form(FLAT)
    assert form(FLAT.replace("nfin=2\nN2", "nfin=4\nN2")) != form(FLAT)
    assert form(FLAT.replace("C1 mid vss", "C1 out vss")) != form(FLAT)
    assert form(FLAT.replace("R2 out vdd", "R2 in vdd")) != form(FLAT)


def test_known_lines():
    lines = form(FLAT)
    assert "N nmos_rvt nfin=2 | out #" in " ".join(lines)
    assert "R res_scale*1k | in out" not in lines
    assert len(lines) == 5
    assert sum(line.startswith("N ") for line in lines) == 2


@pytest.mark.parametrize("text", [
    FLAT.replace(".ends\n", ""),
    FLAT.replace("R1 vdd mid", "L1 vdd mid"),
    FLAT.replace("N1 mid in vss vss nmos_rvt nfin=2", "N1 mid in vss"),
    UNITS + ".subckt other vdd vss a\nR1 a vss 1k\n.ends\n",
    "",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(flatnet.NetlistError):
        form(text)


def test_every_built_cell_has_a_form():
    built = sorted(path.stem for path in BUILT.glob("*.spice"))
    assert built, "no built cells: run make cells first"
    assert built == sorted(path.stem for path in FORMS)


@pytest.mark.parametrize("path", FORMS, ids=[path.stem for path in FORMS])
def test_built_cell_matches_its_form(path):
    kept = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert form((BUILT / f"{path.stem}.spice").read_text()) == kept
