# ------------------------------------------------------------------
# test_bench_figures.py   figures of the whole-circuit benches
# ------------------------------------------------------------------

import math

import pytest

from cestdc import design, spice
from cestdc.benches import tdc_full, wholechip
from cestdc.measure import MeasureError
from cestdc.spice import SimulationError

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


# ------------------------------------------------------------------
# Lock point of the replica line
# ------------------------------------------------------------------

def point(vctrl, delay_ns, vbn):
    return {"vctrl": vctrl, "delay": delay_ns * 1e-9, "xdll.vbn_r": vbn, "xdll.vbp_r": 1 - vbn,
            "vbn": vbn, "vbp": 1 - vbn}


def test_lock_point_interpolates_between_the_bracketing_points():
    points = [point(0.4, 3.0, 0.50), point(0.6, 2.5, 0.60), point(0.8, 1.5, 0.70), point(1.0, 1.2, 0.80)]
    found, (low, high) = wholechip.lock_point(points)
    assert found["vctrl"] == pytest.approx(0.7)
    assert found["xdll.vbn_r"] == pytest.approx(0.65)
    assert (low["vctrl"], high["vctrl"]) == (0.6, 0.8)


def test_lock_point_does_not_depend_on_the_order_of_the_points():
    points = [point(1.0, 1.2, 0.80), point(0.4, 3.0, 0.50), point(0.8, 1.5, 0.70), point(0.6, 2.5, 0.60)]
    found, _ = wholechip.lock_point(points)
    assert found["vctrl"] == pytest.approx(0.7)


def test_a_point_slower_than_the_run_is_skipped():
    points = [point(0.3, math.inf, 0.4), point(0.5, 2.4, 0.6), point(0.7, 1.6, 0.7)]
    found, _ = wholechip.lock_point(points)
    assert found["vctrl"] == pytest.approx(0.6)


def test_no_lock_point_when_every_delay_is_short():
    with pytest.raises(MeasureError):
        wholechip.lock_point([point(0.4, 1.9, 0.5), point(0.8, 1.5, 0.7)])
    with pytest.raises(MeasureError):
        wholechip.lock_point([point(0.4, 1.9, 0.5)])


# ------------------------------------------------------------------
# Measures read from a log
# ------------------------------------------------------------------

LOG = """delay0              =  2.131437e-09 targ=  7.288005e-09 trig=  5.156568e-09
vbn0                =  6.933111e-01 from=  6.000000e-09 to=  1.000000e-08
"""


def test_optional_measures_may_be_missing():
    found = spice.measures(LOG, ["delay0", "delay1", "vbn0"], optional=["delay1"])
    assert found == {"delay0": pytest.approx(2.131437e-9), "vbn0": pytest.approx(0.6933111)}


def test_a_missing_measure_that_is_not_optional_fails():
    with pytest.raises(SimulationError):
        spice.measures(LOG, ["delay0", "vbn1"], optional=["delay1"])
    with pytest.raises(SimulationError):
        spice.measures("delay0 = garbled\n", ["delay0"])


# ------------------------------------------------------------------
# ASCII raw files
# ------------------------------------------------------------------

RAW = """Title: locked DLL state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(xdll.x0)	voltage
	2	xdll.xpfd.en	voltage
Values:
 0	0.000000000000000e+00
	1.200000000000000e+00
	0.000000000000000e+00
 1	1.400000000000000e-08
	2.500000000000000e-01
	1.100000000000000e+00
"""


def test_raw_file_gives_each_vector_by_its_node_name(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    waves = spice.read_raw_ascii(path)
    assert list(waves) == ["time", "xdll.x0", "xdll.xpfd.en"]
    assert waves["time"][-1] == pytest.approx(14e-9)
    assert waves["xdll.x0"].tolist() == pytest.approx([1.2, 0.25])
    assert waves["xdll.xpfd.en"][-1] == pytest.approx(1.1)


def test_short_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(SimulationError):
        spice.read_raw_ascii(path)
    path.write_text(RAW.replace("2.500000000000000e-01", "garbled"))
    with pytest.raises(SimulationError):
        spice.read_raw_ascii(path)
    with pytest.raises(SimulationError):
        spice.read_raw_ascii(tmp_path / "absent.raw")


def test_pixel_state_is_copied_to_every_pixel():
    state = {"xdll.xline.x0": 0.1, "xpix0.hit": 0.0, "xpix0.xline.x3": 1.2, "q0_16": 1.2,
             "done0": 0.0, "xspad0.ks": 1.1, "spad0": 1.19, "en0": 0.0}
    copied = wholechip.pixel_state(state, 12)
    assert copied == {"xpix12.hit": 0.0, "xpix12.xline.x3": 1.2, "q12_16": 1.2, "done12": 0.0,
                      "xspad12.ks": 1.1, "spad12": 1.19, "en12": 0.0}


def test_pixel_state_leaves_other_nodes_out():
    assert wholechip.pixel_state({"xdll.q1": 1.0, "q10_1": 0.0, "enable": 1.0}, 3) == {}
