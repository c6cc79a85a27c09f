# ------------------------------------------------------------------
# test_boundary_offset_post.py   boundary offset and latency figures
# ------------------------------------------------------------------

import pytest

from cestdc import design
from cestdc.benches import boundary_offset_post as post
from cestdc.measure import MeasureError

LOG = """boundary_offset
capture_ps = -175.64
zero_ps = -236.83
boundary_ps = -61.19
"""


def test_known_answer_in_lsb():
    found = post.figures(capture_ps=-260.0, zero_ps=-197.5)
    assert found["b_lsb"] == pytest.approx(0.5)
    assert found["latency_error_lsb"] == pytest.approx((-197.5e-12 - design.T_LAT) / 125e-12)


def test_zero_before_capture_gives_a_negative_offset():
    assert post.figures(capture_ps=-175.0, zero_ps=-237.5)["b_lsb"] == pytest.approx(-0.5)
    assert post.figures(capture_ps=-237.5, zero_ps=-175.0)["b_lsb"] == pytest.approx(0.5)


def test_latency_is_taken_against_the_design_constant():
    early = post.figures(capture_ps=-300.0, zero_ps=design.T_LAT * 1e12 - 25.0)
    late = post.figures(capture_ps=-300.0, zero_ps=design.T_LAT * 1e12 + 25.0)
    assert early["latency_error_lsb"] == pytest.approx(-0.2)
    assert late["latency_error_lsb"] == pytest.approx(0.2)


def test_log_figures_are_read():
    assert post.printed(LOG) == {"capture_ps": -175.64, "zero_ps": -236.83}


@pytest.mark.parametrize("text", [
    "capture_ps = -175.64\n",
    "zero_ps = -236.83\n",
    "",
    "capture_ps = -175.64\nzero_ps = nan\n",
    "capture_ps = -175.64\nzero_ps = -236.83\nzero_ps = -230.0\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        post.printed(text)


def test_missing_log_fails(tmp_path, capsys):
    assert post.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_run_folder_prints_both_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "b_lsb = -0.4895" in out and "latency_error_lsb = " in out
