# ------------------------------------------------------------------
# test_measure.py   waveform measurements against known answers
# ------------------------------------------------------------------

import numpy as np
import pytest

from cestdc import measure, spice
from cestdc.measure import MeasureError


def square(period, high, count, rise=50e-12, step=5e-12):
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    values = np.clip(phase / rise, 0, 1) * high
    values[phase > period / 2] = high * np.clip(1 - (phase[phase > period / 2] - period / 2) / rise, 0, 1)
    return time, values


# ------------------------------------------------------------------
# Crossings and pulses
# ------------------------------------------------------------------

def test_crossings_of_a_ramp_land_on_the_level():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.2, 0.0])
    assert measure.crossings(time, values, 0.3, "rise")[0] == pytest.approx(0.25e-9)
    assert measure.crossings(time, values, 0.3, "fall")[0] == pytest.approx(1.75e-9)


def test_rise_and_fall_are_not_swapped():
    time, values = square(2e-9, 1.2, 3)
    rises = measure.crossings(time, values, 0.6, "rise")
    falls = measure.crossings(time, values, 0.6, "fall")
    assert rises[0] == pytest.approx(25e-12, abs=1e-12)
    assert falls[0] == pytest.approx(1e-9 + 25e-12, abs=1e-12)


def test_pulses_counts_only_inside_the_interval():
    time, values = square(2e-9, 1.2, 5)
    assert measure.pulses(time, values, 0.6, 0, 10e-9) == 5
    assert measure.pulses(time, values, 0.6, 1e-9, 5e-9) == 2


def test_crossings_refuse_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1e-9], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2e-9, 1e-9], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([1e-9, 1e-9], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1e-9], [0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1e-9], [0, 1], 0.5, "up")


# ------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------

def test_bits_msb_first():
    assert measure.bits_to_code([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.1], 0.6) == 513
    assert measure.bits_to_code([0.1, 1.2], 0.6) == 1
    with pytest.raises(MeasureError):
        measure.bits_to_code([], 0.6)
    with pytest.raises(MeasureError):
        measure.bits_to_code([float("nan")], 0.6)


def test_ideal_code_counts_lsbs_from_edge_zero_plus_latency():
    t_edge0, t_lat = 100e-9, 0.3e-9
    assert measure.ideal_code(t_edge0 + t_lat + 5.3 * 125e-12, t_edge0, t_lat) == 5
    assert measure.ideal_code(t_edge0 + t_lat + 2e-9 - 10e-12, t_edge0, t_lat) == 15
    assert measure.ideal_code(t_edge0 + t_lat + 2e-9 + 10e-12, t_edge0, t_lat) == 16
    assert measure.ideal_code(t_edge0 + t_lat - 10e-12, t_edge0, t_lat) == -1


def test_code_error_sign_and_worst_in_both_orders():
    t_edge0, t_lat = 0.0, 0.0
    starts = [2.5 * 125e-12, 40.5 * 125e-12]
    errors = measure.code_errors([3, 38], starts, t_edge0, t_lat)
    assert errors == [1, -2]
    assert measure.worst(errors) == 2
    assert measure.worst(list(reversed(errors))) == 2
    with pytest.raises(MeasureError):
        measure.code_errors([3], starts, t_edge0, t_lat)
    with pytest.raises(MeasureError):
        measure.worst([])


# ------------------------------------------------------------------
# Charge and current
# ------------------------------------------------------------------

def test_charge_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time < 4e-9), 1e-3, 1e-6)
    q = measure.charge(time, current, 0, 10e-9)
    assert q == pytest.approx(1e-3 * 2e-9 + 1e-6 * 8e-9, rel=0.01, abs=0)
    assert measure.mean_current(time, np.full_like(time, 3e-6), 1e-9, 9e-9) == pytest.approx(3e-6)


def test_charge_refuses_an_interval_outside_the_waveform():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros_like(time), 0, 20e-9)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros_like(time), 5e-9, 5e-9)


def bias_wave(up, down):
    """0.5 V, a bump of `up` at 3 ns and a dip of `down` at 6 ns, after a settled start."""
    time = np.linspace(0, 10e-9, 1001)
    values = (0.5 + up * np.exp(-((time - 3e-9) / 0.2e-9) ** 2)
              - down * np.exp(-((time - 6e-9) / 0.2e-9) ** 2))
    return time, values


def test_excursion_keeps_the_larger_side_and_its_sign():
    time, values = bias_wave(5.8e-3, 1.2e-3)
    assert measure.excursion(time, values, 1e-9, 9e-9) == pytest.approx(5.8e-3, rel=1e-3)
    time, values = bias_wave(1.2e-3, 5.8e-3)
    assert measure.excursion(time, values, 1e-9, 9e-9) == pytest.approx(-5.8e-3, rel=1e-3)


def test_excursion_counts_from_the_value_at_start():
    time = np.linspace(0, 10e-9, 101)
    values = 0.5 + 1e-3 * time / 10e-9
    assert measure.excursion(time, values, 2e-9, 7e-9) == pytest.approx(0.5e-3)
    assert measure.excursion(time, values[::-1], 2e-9, 7e-9) == pytest.approx(-0.5e-3)


def test_excursion_refuses_bad_input():
    time, values = bias_wave(1e-3, 0)
    with pytest.raises(MeasureError):
        measure.excursion(time, values, 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.excursion(time, values, 5e-9, 5e-9)
    values[500] = np.nan
    with pytest.raises(MeasureError):
        measure.excursion(time, values, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.excursion(time[:10], values, 1e-9, 9e-9)


def test_conversion_current_adds_charge_times_rate():
    assert measure.conversion_current(1e-12, 0.1e-6, 1e6) == pytest.approx(1.1e-6)
    with pytest.raises(MeasureError):
        measure.conversion_current(1e-12, 0, 0)


def test_a_start_with_no_valid_code_is_a_full_scale_error():
    starts = [2.5 * 125e-12, 40.5 * 125e-12]
    errors = measure.code_errors([2, 40], starts, 0.0, 0.0, valid=[True, False])
    assert errors == [0, 1024]
    with pytest.raises(MeasureError):
        measure.code_errors([2, 40], starts, 0.0, 0.0, valid=[True])


def test_a_repeated_breakpoint_keeps_its_later_sample():
    time = [0.0, 1e-9, 1e-9, 2e-9]
    values = [0.0, 0.2, 0.6, 1.0]
    assert measure.crossings(time, values, 0.8, "rise")[0] == pytest.approx(1.5e-9)
    assert measure.charge(time, [1e-3, 1e-3, 1e-3, 1e-3], 0, 2e-9) == pytest.approx(2e-12, rel=1e-6, abs=0)


class _Done:
    def __init__(self, code):
        self.returncode = code


def _fake_ngspice(monkeypatch, codes):
    calls = []

    def fake(command, cwd, env, stdout, stderr):
        calls.append(command)
        stdout.write("Circuit: test\n")
        return _Done(codes[len(calls) - 1])
    monkeypatch.setattr(spice.subprocess, "run", fake)
    return calls


def test_a_run_killed_by_a_signal_fails_at_once(tmp_path, monkeypatch):
    calls = _fake_ngspice(monkeypatch, [-11, 0])
    with pytest.raises(spice.SimulationError, match="killed by signal 11"):
        spice.run(tmp_path / "deck.sp", tmp_path)
    assert len(calls) == 1


def test_an_error_exit_is_not_run_again(tmp_path, monkeypatch):
    calls = _fake_ngspice(monkeypatch, [1, 0])
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.run(tmp_path / "deck.sp", tmp_path)
    assert len(calls) == 1
