# ------------------------------------------------------------------
# test_bench_figures.py   figures of the whole-circuit benches
# ------------------------------------------------------------------

import math

import pytest

from cestdc import design, spice
from cestdc.benches import conversion, tdc_full, wholechip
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


def test_each_code_is_judged_against_its_own_runs_edge():
    own = dict(result("a", 5.5, 5), t_edge0=EDGE0 + 2 * design.LSB)
    figures = wholechip.code_figures([own, result("b", 9.5, 9)], EDGE0)
    assert figures["error_a"] == 2 and figures["error_b"] == 0
    assert figures["code_error_lsb"] == 2


# ------------------------------------------------------------------
# Whole-circuit runs of one bench and ngspice's token table
# ------------------------------------------------------------------

def test_token_count_of_a_code_model_line():
    # 801 entries were read from ngspice 45 after it parsed the 392-node
    # co-simulation line of thirteen pixels
    assert wholechip.a_line_tokens(392) == 801
    assert wholechip.a_line_tokens(15 + 29 * 8) <= wholechip.A_LINE_TOKENS
    assert wholechip.a_line_tokens(15 + 29 * 9) > wholechip.A_LINE_TOKENS


def test_runs_are_merged_in_photon_order(monkeypatch):
    photons = [wholechip.Photon("p0", 1e-9, run=1), wholechip.Photon("p1", 2e-9, run=0),
               wholechip.Photon("p2", 3e-9, run=1)]
    calls = []

    def fake(corner, window, biases, insertion, label):
        calls.append((label, [p.label for p in window.photons]))
        run = window.photons[0].run
        moves = {"vbn": (-3e-3, 1e-3)[run], "vbp": (1e-3, 2e-3)[run]}
        return 10e-9 + run, [{"label": p.label} for p in window.photons], (4e-3, 1e-3)[run], moves

    monkeypatch.setattr(wholechip, "whole_circuit", fake)
    edge, results, drift, moves = wholechip.whole_circuits(None, wholechip.Window(8, photons), {}, 0)
    assert calls == [("conversion_0", ["p1"]), ("conversion_1", ["p0", "p2"])]
    assert [r["label"] for r in results] == ["p0", "p1", "p2"]
    assert edge == 10e-9 and drift == 4e-3
    assert moves == {"vbn": -3e-3, "vbp": 2e-3}


def test_a_single_run_keeps_the_plain_deck_name(monkeypatch):
    calls = []
    monkeypatch.setattr(wholechip, "whole_circuit",
                        lambda c, w, b, i, label: calls.append(label) or (0.0, [{}], 0.0, {"vbn": 0, "vbp": 0}))
    wholechip.whole_circuits(None, wholechip.Window(8, [wholechip.Photon("p", 1e-9)]), {}, 0)
    assert calls == ["conversion"]


def test_conversion_runs_stay_within_the_token_table():
    window = conversion.starts()
    for run in {p.run for p in window.photons}:
        pixels = sum(1 for p in window.photons if p.run == run)
        assert wholechip.a_line_tokens(15 + 29 * pixels) <= wholechip.A_LINE_TOKENS
    periods = {}
    for p in window.photons:
        if p.label.startswith("start"):
            periods.setdefault(round((p.offset - design.T_LAT) // design.PERIOD), set()).add(p.run)
    assert all(len(runs) == 1 for runs in periods.values())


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
