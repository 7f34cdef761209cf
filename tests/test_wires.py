# ----------------------------------------------------------------------------
# test_wires.py  Floorplan wire loads between the cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.MULTILINE)
USED = re.compile(r"\{(len_\w+)\*wire_cap_um\*wire_scale\*cap_scale\}")


def lengths():
    return dict(PARAM.findall((ROOT / "spice" / "wires.sp").read_text()))


def test_every_length_is_used_and_every_used_length_is_defined():
    defined = {name for name in lengths() if name.startswith("len_")}
    used = set()
    for path in sorted((ROOT / "spice").glob("*.sp")):
        used |= set(USED.findall(path.read_text()))
    assert used == defined


def test_loads_scale_with_wire_scale_and_cap_scale():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for line in path.read_text().splitlines():
            if "len_" in line and line.lower().startswith("c"):
                assert USED.search(line), f"{path.name}: {line}"


def test_load_per_um_and_spine():
    values = lengths()
    assert values["wire_cap_um"] == "0.185f"
    assert float(values["len_spine"]) * 0.185 == pytest.approx(99.9)


def test_model_channel_bench_uses_the_same_lengths():
    text = (ROOT / "benches" / "modelblocks.py").read_text()
    named = set(re.findall(r"\"(len_\w+)\"", text))
    assert named and named <= set(lengths())
