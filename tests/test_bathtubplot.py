# ----------------------------------------------------------------------------
# test_bathtubplot.py  Bathtub curve and margin log reading
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bathtubplot  # noqa: E402

LOG = """margin_ui = 0.4410
# offset +3 sigma, shifts 95 95: crossings 3.619 to 34.693 ps, bathtub 7.636 to 30.676 ps
# lane 0 even code 6 skew 0.00 ps phase 52.94 ps margin 0.2538 UI
# lane 0 odd  code 6 skew 0.00 ps phase 53.63 ps margin 0.2881 UI
"""


def test_rate_at_the_bathtub_edge_is_one_in_1e12():
    left, right, sigma, width = 3.619, 34.693, 0.5, 1.0
    edge = left + 7.0345 * sigma + width / 2
    assert bathtubplot.error_rate(edge, left, right, sigma, width) == pytest.approx(1e-12, rel=0.02)
    # half a crossing's tail at the crossing itself, and the same from the right edge
    assert bathtubplot.error_rate(left + width / 2, left, right, sigma, width) == pytest.approx(0.5)
    assert bathtubplot.error_rate(right - width / 2, left, right, sigma, width) == pytest.approx(0.5)


def test_rate_falls_into_the_eye_and_rises_out_again():
    rates = bathtubplot.error_rate([5.0, 19.0, 33.0], 3.6, 34.7, 0.5, 1.0)
    assert rates[1] < rates[0] and rates[1] < rates[2]


def test_margin_log_read(tmp_path):
    path = tmp_path / "margin.log"
    path.write_text(LOG)
    edges, phases = bathtubplot.read_margin_log(path, "+")
    assert edges == (3.619, 34.693)
    assert phases == {"even": 52.94, "odd": 53.63}


def test_margin_log_of_the_other_sign_fails(tmp_path):
    path = tmp_path / "margin.log"
    path.write_text(LOG)
    with pytest.raises(bathtubplot.PlotError):
        bathtubplot.read_margin_log(path, "-")


@pytest.mark.parametrize("drop", [1, 2, 3])
def test_margin_log_missing_line(tmp_path, drop):
    lines = LOG.splitlines()
    del lines[drop]
    path = tmp_path / "margin.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bathtubplot.PlotError):
        bathtubplot.read_margin_log(path, "+")


def test_parameters_missing_or_garbled(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("ui_ps 40\nrj_rms_ps 0.5\n")
    with pytest.raises(bathtubplot.PlotError):
        bathtubplot.read_parameters(path)
    path.write_text("ui_ps 40\nrj_rms_ps half\naperture_width_ps 1\n")
    with pytest.raises(bathtubplot.PlotError):
        bathtubplot.read_parameters(path)
