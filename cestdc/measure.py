# ------------------------------------------------------------------
# measure.py   figures taken from transient waveforms
# ------------------------------------------------------------------

import math

import numpy as np

from cestdc.design import FULL, LSB, STAGES

FULL_SCALE = FULL * STAGES


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal 1-D vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite sample")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time must not decrease")

    # ngspice writes a breakpoint twice, at one time; the later sample is kept
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("waveform holds fewer than two distinct times")
    return time[keep], values[keep]


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which the waveform crosses level on the given edge."""
    time, values = _checked(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, values, level, start, stop):
    """Rising crossings of level between start and stop."""
    edges = crossings(time, values, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def bits_to_code(levels, threshold):
    """Logic levels (most significant bit first) to an unsigned integer."""
    levels = list(levels)
    if not levels:
        raise MeasureError("no bits")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError("bit level is not a number")
        code = 2 * code + (1 if level > threshold else 0)
    return code


def ideal_code(t_photon, t_edge0, t_lat, lsb=LSB):
    """Code of an ideal quantizer whose zero lies at edge 0 plus the latency."""
    return math.floor((t_photon - t_edge0 - t_lat) / lsb)


def code_errors(codes, t_photons, t_edge0, t_lat, lsb=LSB, valid=None, full_scale=FULL_SCALE):
    """Code minus the ideal code, one per start time; a start with no valid code is a full-scale error."""
    if len(codes) != len(t_photons) or not codes:
        raise MeasureError("one code is needed for every start time")
    valid = [True] * len(codes) if valid is None else list(valid)
    if len(valid) != len(codes):
        raise MeasureError("one valid flag is needed for every code")
    return [int(code) - ideal_code(t, t_edge0, t_lat, lsb) if ok else full_scale
            for code, t, ok in zip(codes, t_photons, valid)]


def worst(errors):
    """Largest magnitude of a list of errors."""
    if not len(errors):
        raise MeasureError("no errors to judge")
    return max(abs(error) for error in errors)


def charge(time, current, start, stop):
    """Charge drawn between start and stop (trapezoid rule on the samples inside)."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("integration interval lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, current)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def excursion(time, values, start, stop):
    """Largest departure from the value at start, up to stop, with its sign."""
    time, values = _checked(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("excursion interval lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    departure = np.interp(grid, time, values) - np.interp(start, time, values)
    return float(departure[np.argmax(np.abs(departure))])


def mean_current(time, current, start, stop):
    return charge(time, current, start, stop) / (stop - start)


def conversion_current(q_conversion, i_idle, rate):
    """Mean supply current at a conversion rate: idle current plus charge per conversion."""
    if rate <= 0:
        raise MeasureError("conversion rate must be positive")
    return i_idle + q_conversion * rate
