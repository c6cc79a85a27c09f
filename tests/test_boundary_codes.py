# ------------------------------------------------------------------
# test_boundary_codes.py   capture boundary search and photon codes
# ------------------------------------------------------------------

import pytest

from cestdc import design
from cestdc.benches import boundary_codes, wholechip
from cestdc.measure import MeasureError

EDGE0 = 50e-9
T_CAPTURE = -280e-12


# ------------------------------------------------------------------
# Bracket of the boundary
# ------------------------------------------------------------------

def test_bracket_closes_on_the_last_early_and_first_late_photon():
    assert boundary_codes.narrow(0.0, 10.0, {2.0: True, 5.0: False, 7.0: False}) == (2.0, 5.0)
    assert boundary_codes.narrow(0.0, 10.0, {7.0: False, 2.0: True, 4.0: True}) == (4.0, 7.0)


def test_bracket_keeps_its_ends_when_every_photon_falls_one_side():
    assert boundary_codes.narrow(1.0, 9.0, {3.0: True, 6.0: True}) == (6.0, 9.0)
    assert boundary_codes.narrow(1.0, 9.0, {3.0: False, 6.0: False}) == (1.0, 3.0)


def test_an_early_photon_after_a_late_one_fails():
    with pytest.raises(MeasureError):
        boundary_codes.narrow(0.0, 10.0, {2.0: False, 5.0: True})


# ------------------------------------------------------------------
# Photon placement
# ------------------------------------------------------------------

def test_photons_lie_two_ps_apart_around_both_boundaries():
    window = boundary_codes.photons(T_CAPTURE)
    assert window.last_edge == design.SHORT
    assert len(window.photons) == 2 * len(boundary_codes.OFFSETS_PS) == 24
    first = window.photons[0]
    assert first.label == "edge4_ahead19"
    assert first.offset == pytest.approx(4 * design.PERIOD + T_CAPTURE - 19e-12, abs=1e-15)
    last = window.photons[-1]
    assert last.label == "edge8_past3"
    assert last.offset == pytest.approx(8 * design.PERIOD + T_CAPTURE + 3e-12, abs=1e-15)


def test_runs_hold_eight_pixels_each():
    window = boundary_codes.photons(T_CAPTURE)
    sizes = [sum(1 for p in window.photons if p.run == run) for run in range(boundary_codes.RUNS)]
    assert sizes == [8, 8, 8]


def test_only_photons_past_the_last_boundary_may_read_invalid():
    window = boundary_codes.photons(T_CAPTURE)
    outside = [p.label for p in window.photons if not p.expect_valid]
    assert outside == ["edge8_past1", "edge8_past3"]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def result(label, lsbs, code, valid=True):
    return {"label": label, "t_photon": EDGE0 + design.T_LAT + lsbs * design.LSB, "code": code,
            "valid": valid, "strobes": 1 if valid else 0, "t_edge0": EDGE0}


def two_photon_window():
    inside = wholechip.Photon("edge8_ahead1", 0.0)
    outside = wholechip.Photon("edge8_past1", 0.0, expect_valid=False)
    return wholechip.Window(design.SHORT, [inside, outside])


def test_a_late_strobe_shows_as_a_code_error_and_the_last_code_is_counted():
    window = two_photon_window()
    found = boundary_codes.figures(window, EDGE0, [result("edge8_ahead1", 127.1, 124),
                                                   result("edge8_past1", 127.5, 0, valid=False)], T_CAPTURE)
    assert found["code_error_lsb"] == 3
    assert found["last_code_photons"] == 0
    assert found["past_window_valid"] == 0
    assert found["capture_ps"] == pytest.approx(-280)


def test_an_invalid_photon_past_the_window_is_not_judged_but_a_valid_one_is():
    window = two_photon_window()
    quiet = boundary_codes.figures(window, EDGE0, [result("edge8_ahead1", 127.1, 127),
                                                   result("edge8_past1", 127.5, 0, valid=False)], T_CAPTURE)
    assert quiet["code_error_lsb"] == 0 and quiet["last_code_photons"] == 1
    strobed = boundary_codes.figures(window, EDGE0, [result("edge8_ahead1", 127.1, 127),
                                                     result("edge8_past1", 127.5, 125)], T_CAPTURE)
    assert strobed["code_error_lsb"] == 2 and strobed["past_window_valid"] == 1


def test_an_invalid_photon_inside_the_window_is_a_full_scale_error():
    window = two_photon_window()
    found = boundary_codes.figures(window, EDGE0, [result("edge8_ahead1", 127.1, 0, valid=False),
                                                   result("edge8_past1", 127.5, 0, valid=False)], T_CAPTURE)
    assert found["code_error_lsb"] == design.FULL * design.STAGES
