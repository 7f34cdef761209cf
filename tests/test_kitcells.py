# ----------------------------------------------------------------------------
# test_kitcells.py  Kit cells copied for the benches
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kitcells  # noqa: E402

CDL = """* schematic
.SUBCKT INVx4_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=324.00n l=20n nfin=12
MM1 Y A VDD VDD pmos_rvt w=324.00n l=20n nfin=12
.ENDS
"""
SP = """* extracted
.subckt INVx4_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt nfin=12 $X=1
R0 A n1 10
.ends
"""


def test_schematic_devices_with_extracted_pins():
    text = kitcells.cell_text("INVx4_ASAP7_75t_R", kitcells.read_cells(CDL),
                              kitcells.read_cells(SP))
    assert text.splitlines() == [".subckt INVx4_ASAP7_75t_R VSS VDD A Y",
                                 "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=12",
                                 "NMM1 Y A VDD VDD pmos_rvt l=20n nfin=12",
                                 ".ends"]


@pytest.mark.parametrize("sp", [SP.replace("VSS VDD A Y", "VSS VDD A Z"),
                                SP.replace("INVx4", "INVx8")])
def test_pins_or_cell_that_differ_fail(sp):
    with pytest.raises(kitcells.KitError):
        kitcells.cell_text("INVx4_ASAP7_75t_R", kitcells.read_cells(CDL),
                           kitcells.read_cells(sp))


def test_non_finfet_fails():
    cdl = CDL.replace("MM1 Y A VDD VDD pmos_rvt w=324.00n l=20n nfin=12", "R1 Y VDD 1k")
    with pytest.raises(kitcells.KitError):
        kitcells.cell_text("INVx4_ASAP7_75t_R", kitcells.read_cells(cdl),
                           kitcells.read_cells(SP))


def test_missing_cell_exits(tmp_path):
    (tmp_path / "a.cdl").write_text(CDL)
    (tmp_path / "a.sp").write_text(SP)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"),
                             str(tmp_path / "a.cdl"), str(tmp_path / "a.sp"),
                             str(tmp_path / "out.sp"), "nokit_cell"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()
