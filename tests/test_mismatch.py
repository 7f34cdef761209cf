# ----------------------------------------------------------------------------
# test_mismatch.py  Seeded threshold mismatch on netlist instances
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch                                        # noqa: E402
from mismatch import MismatchError                     # noqa: E402

NETLIST = """.subckt stage vdd vss a ab q qb
* N0 a comment that names nfin=4 and must stay as it is
R1 vdd q 450
N1 qb a vss vss nmos_rvt nfin=56
N2 q ab vss vss nmos_rvt nfin=56
N3 x a vdd vdd pmos_lvt nfin=1
C1 q vss 3.2f
.ends
"""


def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def test_every_finfet_gets_one_draw():
    text, count = mismatch.apply(NETLIST, 7, 0.012)
    assert count == 3
    assert set(offsets(text)) == {"N1", "N2", "N3"}
    assert "* N0 a comment that names nfin=4 and must stay as it is" in text
    assert "R1 vdd q 450" in text and "C1 q vss 3.2f" in text


def test_same_seed_same_draws_other_seed_other_draws():
    first, _ = mismatch.apply(NETLIST, 7, 0.012)
    again, _ = mismatch.apply(NETLIST, 7, 0.012)
    other, _ = mismatch.apply(NETLIST, 8, 0.012)
    assert first == again
    assert offsets(first) != offsets(other)


def test_sigma_falls_with_the_root_of_the_fin_count():
    lines = [f"N{k} d g s b nmos_lvt nfin=4" for k in range(4000)]
    lines += [f"M{k} d g s b nmos_lvt nfin=1" for k in range(10)]
    text, count = mismatch.apply("\n".join(lines), 3, 0.012)
    assert count == 4000
    values = np.array(list(offsets(text).values()))
    # sigma 6 mV for 4 fins; 4000 draws put the estimate within about 2 %
    assert np.std(values) == pytest.approx(0.012 / math.sqrt(4), rel=0.06)
    assert abs(np.mean(values)) < 0.0005


def test_draws_scale_with_sigma():
    small = offsets(mismatch.apply(NETLIST, 5, 0.006)[0])
    large = offsets(mismatch.apply(NETLIST, 5, 0.012)[0])
    for name in small:
        assert large[name] == pytest.approx(2 * small[name])


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan"), float("inf")])
def test_bad_sigma_fails(sigma):
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST, 1, sigma)


def test_second_draw_on_one_instance_fails():
    text, _ = mismatch.apply(NETLIST, 1, 0.012)
    with pytest.raises(MismatchError):
        mismatch.apply(text, 2, 0.012)


def test_zero_fins_fails():
    with pytest.raises(MismatchError):
        mismatch.apply("N1 d g s b nmos_lvt nfin=0\n", 1, 0.012)


def test_netlist_without_finfets_fails():
    with pytest.raises(MismatchError):
        mismatch.apply("R1 a b 1k\nC1 a 0 1f\n", 1, 0.012)


UNITS = """.subckt stage vdd vss a y
N1 y a vss vss nmos_rvt nfin=4
.ends
.subckt pair vdd vss a y
X1 vdd vss a m stage
X2 vdd vss m y stage
.ends
.subckt chain vdd vss a y
Xa vdd vss a m pair
Xb vdd vss m n pair
Xinv vss vdd n y INVx1_ASAP7_75t_R
.ends chain
"""


def test_every_instance_of_a_unit_draws_its_own_offset():
    text, count = mismatch.apply(UNITS, 7, 0.012)
    copies = re.findall(r"^\.subckt (stage__\S+)", text, re.MULTILINE)
    assert sorted(copies) == ["stage__pair__X1", "stage__pair__X2",
                              "stage__pair__chain__Xa__X1", "stage__pair__chain__Xa__X2",
                              "stage__pair__chain__Xb__X1", "stage__pair__chain__Xb__X2"]
    draws = re.findall(r"delvtrand=(\S+)", text)
    assert count == len(draws) == 7
    assert len(set(draws)) == 7
    assert "Xa vdd vss a m pair__chain__Xa" in text
    assert "Xinv vss vdd n y INVx1_ASAP7_75t_R" in text


def test_a_netlist_without_units_keeps_its_draws():
    flat = mismatch.apply(NETLIST, 7, 0.012)[0]
    assert mismatch.per_instance(NETLIST) == NETLIST
    assert offsets(flat) == offsets(mismatch.apply(NETLIST, 7, 0.012)[0])


def test_a_unit_without_ends_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(UNITS.replace(".ends chain\n", ""), 7, 0.012)


def test_keep_draws_on_the_kept_devices_alone_with_the_same_offsets():
    full, _ = mismatch.apply(NETLIST, 7, 0.012)
    kept, count = mismatch.apply(NETLIST, 7, 0.012, keep=lambda subckt, name: name == "N2")
    assert count == 1
    assert offsets(kept) == {"N2": offsets(full)["N2"]}


def test_keep_sees_the_subckt_of_each_device():
    seen = []
    mismatch.apply(NETLIST + "N9 d g s b nmos_lvt nfin=2\n", 7, 0.012,
                   keep=lambda subckt, name: seen.append((subckt, name)) or True)
    assert seen == [("stage", "N1"), ("stage", "N2"), ("stage", "N3"), ("", "N9")]


def test_keep_of_no_device_fails():
    with pytest.raises(MismatchError, match="none of the 3"):
        mismatch.apply(NETLIST, 7, 0.012, keep=lambda subckt, name: False)
