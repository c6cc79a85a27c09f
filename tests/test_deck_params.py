# ------------------------------------------------------------------
# test_deck_params.py   design constants and their deck file
# ------------------------------------------------------------------

import math
import re

import pytest

from cestdc import deck_params, design
from cestdc.benches import wholechip


def parameters(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ------------------------------------------------------------------
# Generated file
# ------------------------------------------------------------------

def test_committed_file_matches_the_design_constants():
    assert deck_params.TARGET.read_text() == deck_params.render()
    assert deck_params.main(["--check"]) == 0


def test_values_survive_the_round_trip():
    values = parameters(deck_params.render())
    assert values["period"] == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert values["full"] == 64 and values["pixels"] == 1024
    assert values["array_clock_load"] == pytest.approx(design.ARRAY_CLOCK_LOAD, rel=1e-5, abs=0)
    assert values["pixel_clock_load"] == pytest.approx(design.PIXEL_CLOCK_LOAD, rel=1e-6, abs=0)


def test_small_values_keep_their_sign_and_size():
    values = parameters(deck_params.render([("a", -2.5e-10, "s"), ("b", 3.03e-11, "F")]))
    assert values == {"a": -2.5e-10, "b": 3.03e-11}


@pytest.mark.parametrize("bad", [math.nan, math.inf, "30p", None, True])
def test_a_value_that_is_not_a_finite_number_fails(bad):
    with pytest.raises(ValueError):
        deck_params.render([("array_clock_load", bad, "F")])


def test_a_stale_or_missing_file_is_reported(tmp_path, monkeypatch):
    stale = tmp_path / "design_params.sp"
    stale.write_text(deck_params.render([("array_clock_load", 5e-12, "F")]))
    monkeypatch.setattr(deck_params, "TARGET", stale)
    assert deck_params.main(["--check"]) == 1
    stale.unlink()
    assert deck_params.main(["--check"]) == 1


def test_an_unknown_argument_is_refused():
    assert deck_params.main(["--write"]) == 2


# ------------------------------------------------------------------
# Array clock load
# ------------------------------------------------------------------

def test_array_load_is_gates_and_row_wires():
    # 1024 gates of 3.4 fF and 1056 pitches of 112 um at 0.183 fF/um
    assert design.CLOCK_WIRE == pytest.approx(21.64e-12, rel=1e-3, abs=0)
    assert design.ARRAY_CLOCK_LOAD == pytest.approx(3.482e-12 + 21.64e-12, rel=1e-3, abs=0)


def test_simulated_pixels_come_off_the_capacitor():
    assert design.clock_load_beside(0) == design.ARRAY_CLOCK_LOAD
    assert design.clock_load_beside(13) == pytest.approx(design.ARRAY_CLOCK_LOAD - 13 * 3.4e-15,
                                                         rel=1e-6, abs=0)
    assert design.clock_load_beside(3) > design.clock_load_beside(13)


@pytest.mark.parametrize("bad", [-1, design.PIXELS + 1])
def test_a_pixel_count_outside_the_array_fails(bad):
    with pytest.raises(ValueError):
        design.clock_load_beside(bad)


def test_bench_capacitor_carries_the_design_value():
    line = wholechip.clock_load(13)
    name, plus, minus, value = line.split()
    assert (name, plus, minus) == ("CCLKW", "clkw", "0")
    assert float(value) == pytest.approx(design.ARRAY_CLOCK_LOAD - 13 * design.PIXEL_CLOCK_LOAD, rel=1e-4, abs=0)


def test_pixels_start_copies_the_idle_pixel_and_drops_held_nodes():
    state = {"vctrl": 0.58, "xdll.vdum": 0.58, "vbn": 0.52, "xpix0.hit": 0.001, "en0": 0.002, "q0_16": 1.2}
    start = wholechip.pixels_start(state, 2, held=("vctrl", "xdll.vdum"))
    assert start == {"vbn": 0.52, "xpix0.hit": 0.001, "en0": 0.002, "q0_16": 1.2,
                     "xpix1.hit": 0.001, "en1": 0.002, "q1_16": 1.2}
    assert "vctrl" in wholechip.pixels_start(state, 1)
    assert not any(name.startswith("xpix") for name in wholechip.pixels_start(state, 0))


def test_array_lines_put_each_source_before_its_wire():
    lines = wholechip.array_lines(["VWIN win_drive 0 1"], ["VCLR clr_drive 0 0"])
    assert lines[0] == "VWIN win_drive 0 1" and lines[1].startswith("RWIN win_drive win")
    assert lines[3] == "VCLR clr_drive 0 0" and lines[4].startswith("RCLR clr_drive clr")
    assert len(wholechip.array_lines()) == 4
