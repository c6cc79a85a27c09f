# ------------------------------------------------------------------
# test_bench_figures.py   figures of the whole-circuit benches
# ------------------------------------------------------------------

import pytest

from cestdc import design
from cestdc.benches import tdc_full, wholechip
from cestdc.measure import MeasureError

EDGE0 = 50e-9


def result(label, lsbs, code, valid=True, strobes=1, recovered=True, charge=1e-12):
    return {"label": label, "t_photon": EDGE0 + design.T_LAT + lsbs * design.LSB, "code": code,
            "valid": valid, "strobes": strobes, "recovered": recovered,
            "q_conversion": charge, "i_idle": 2e-9}


def test_codes_on_time_give_no_error():
    figures = wholechip.code_figures([result("a", 5.5, 5), result("b", 700.5, 700)], EDGE0)
    assert figures["code_error_lsb"] == 0
    assert figures["code_a"] == 5 and figures["error_b"] == 0


def test_worst_error_keeps_its_size_in_both_orders():
    one = result("late", 5.5, 7)
    two = result("early", 100.5, 99)
    assert wholechip.code_figures([one, two], EDGE0)["code_error_lsb"] == 2
    assert wholechip.code_figures([two, one], EDGE0)["code_error_lsb"] == 2
    assert wholechip.code_figures([one, two], EDGE0)["error_early"] == -1


def test_strobe_counts_pick_both_ends():
    figures = wholechip.code_figures([result("a", 5.5, 5, strobes=2), result("b", 9.5, 9, strobes=0)], EDGE0)
    assert (figures["strobes_min"], figures["strobes_max"]) == (0, 2)


def test_an_invalid_code_is_a_full_scale_error():
    figures = wholechip.code_figures([result("a", 5.5, 5, valid=False)], EDGE0)
    assert figures["code_error_lsb"] == design.FULL * design.STAGES
    assert figures["invalid_codes"] == 1


def test_pixel_current_from_recharged_pixels_only():
    figures = tdc_full.figures(None, EDGE0, [result("a", 5.5, 5, charge=1.0e-12),
                                             result("b", 1000.5, 1000, recovered=False, charge=9e-12)],
                               {}, 0)
    assert figures["pixel_analog_ua"] == pytest.approx(1.0e-12 * design.RATE * 1e6 + 2e-3)
    assert figures["charged_pixels"] == 1


def test_no_recharged_pixel_fails():
    with pytest.raises(MeasureError):
        tdc_full.figures(None, EDGE0, [result("a", 5.5, 5, recovered=False)], {}, 0)
