# ------------------------------------------------------------------
# dll_lock_post.py   lock figures of the DLL transient
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from cestdc import design
from cestdc.measure import MeasureError, crossings, mean_current
from cestdc.spice import SimulationError, read_wrdata

WAVES = "dll_lock.txt"
COLUMNS = ["rst", "x0", "x16", "vbn", "vbp", "vbn_r", "vbp_r", "idd"]

LOCK_BAND_PCT = 1.5      # replica error that counts as locked
READY_BAND_PCT = 0.2     # array bias error that counts as settled
TAIL_CYCLES = 20         # cycles averaged at the end of the run
ARRAY_CYCLE = 200        # cycle at which the array biases are judged
FIT_SPAN = 100e-9        # s, tail fitted when an array bias has not settled


def _level(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def replica_errors(time, x0, x16, period=design.PERIOD):
    """Times and errors (% of the period) of the sixteen stages, one per clock edge.

    X0 and stage 16 both fall on the locked edge and start from the same
    settled state, so the n-th falling crossing of one pairs with the n-th of
    the other, whatever the delay.
    """
    start = crossings(time, x0, _level(x0), "fall")
    end = crossings(time, x16, _level(x16), "fall")
    if start.size < 2 * TAIL_CYCLES:
        raise MeasureError(f"only {start.size} lead-in edges in the run")
    if not start.size - 2 <= end.size <= start.size:
        raise MeasureError(f"{start.size} lead-in edges against {end.size} stage-16 edges: an edge was lost")
    start = start[:end.size]
    spacing = np.median(np.diff(start))
    if abs(spacing / period - 1) > 0.01:
        raise MeasureError(f"lead-in edges are {spacing * 1e9:.3f} ns apart, not one period")
    delay = end - start
    if np.any(delay <= 0):
        raise MeasureError("a stage-16 edge comes before its lead-in edge")
    if np.any(np.abs(np.diff(delay)) > period / 2):
        raise MeasureError("the line delay jumps by half a period or more: an edge was lost")
    return start, 100 * (delay - period) / period


def lock_cycles(times, errors, release):
    """Cycles from release until the error stays inside the band; one past the run when it never does."""
    after = times > release
    errors = errors[after]
    if errors.size == 0:
        raise MeasureError("no lead-in edge after the reset release")
    outside = np.nonzero(np.abs(errors) > LOCK_BAND_PCT)[0]
    return 1 if outside.size == 0 else int(outside[-1]) + 2


def settle_time(time, values, final, release, band_pct=READY_BAND_PCT):
    """Time from release after which values stay within band_pct of final, and whether it was extrapolated.

    A bias still outside the band at the end of the run is taken as a single
    pole: the log of its error over the last FIT_SPAN is fitted with a line
    and followed down to the band.
    """
    error = 100 * np.abs(values - final) / abs(final)
    late = np.nonzero((error > band_pct) & (time >= release))[0]
    if late.size == 0:
        return 0.0, False
    if late[-1] < time.size - 1:
        return float(time[late[-1] + 1] - release), False
    window = time >= time[-1] - FIT_SPAN
    slope, intercept = np.polyfit(time[window], np.log(error[window]), 1)
    if not slope < 0:
        raise MeasureError("an array bias is not settling at the end of the run")
    return float((np.log(band_pct) - intercept) / slope - release), True


def figures(time, waves, period=design.PERIOD):
    """All figures of one run, from the named waveforms."""
    falls = crossings(time, waves["rst"], _level(waves["rst"]), "fall")
    if falls.size != 1:
        raise MeasureError(f"RST falls {falls.size} times, not once")
    release = float(falls[0])

    edges, errors = replica_errors(time, waves["x0"], waves["x16"], period)
    stop = float(time[-1])
    tail = (time >= stop - TAIL_CYCLES * period)

    # The array legs are drawn as the replica legs and carry the same gate
    # voltages, so their settled value is the replica legs' own.
    worst, ready, extrapolated = 0.0, 0.0, False
    judged = release + ARRAY_CYCLE * period
    if judged > stop:
        raise MeasureError(f"the run ends before cycle {ARRAY_CYCLE}")
    for array, replica in (("vbn", "vbn_r"), ("vbp", "vbp_r")):
        final = float(np.mean(waves[replica][tail]))
        at_cycle = float(np.interp(judged, time, waves[array]))
        worst = max(worst, 100 * abs(at_cycle - final) / abs(final))
        settled, estimated = settle_time(time, waves[array], final, release)
        ready = max(ready, settled)
        extrapolated = extrapolated or estimated

    found = {
        "lock_cycles": lock_cycles(edges, errors, release),
        "replica_error_pct": float(np.mean(np.abs(errors[-TAIL_CYCLES:]))),
        "dll_current_ua": -1e6 * mean_current(time, waves["idd"], stop - TAIL_CYCLES * period, stop),
        "array_bias_error_pct": worst,
        "array_ready_us": 1e6 * ready,
        "array_ready_extrapolated": int(extrapolated),
    }
    return found


def read(folder):
    time, values = read_wrdata(Path(folder) / WAVES, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(*read(folder))
    except (MeasureError, SimulationError) as error:
        print(f"dll_lock_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
