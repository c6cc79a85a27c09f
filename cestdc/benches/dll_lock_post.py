# ------------------------------------------------------------------
# dll_lock_post.py   lock figures of the DLL transient
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from cestdc import design
from cestdc.benches import run
from cestdc.measure import MeasureError, crossings, mean_current
from cestdc.spice import read_wrdata

WAVES = "dll_lock.txt"
COLUMNS = ["rst", "x0", "x16", "vbn", "vbp", "vbn_r", "vbp_r", "idd"]

DIVIDE = 2               # clock periods per replica period
LOCK_BAND_PCT = 1.5      # replica error that counts as locked
TAIL_CYCLES = 20         # cycles averaged at the end of the run


def _level(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def replica_errors(time, x0, x16, period=design.PERIOD):
    """Times and errors (% of the period) of the sixteen stages, one per replica period.

    X0 falls as the pixel's lead-in output does, once every DIVIDE clock
    periods. X0 and stage 16 start from the same settled state, so the n-th
    falling crossing of one pairs with the n-th of the other, whatever the
    delay.
    """
    start = crossings(time, x0, _level(x0), "fall")
    end = crossings(time, x16, _level(x16), "fall")
    if start.size < 2 * TAIL_CYCLES // DIVIDE:
        raise MeasureError(f"only {start.size} lead-in edges in the run")
    if not start.size - 2 <= end.size <= start.size:
        raise MeasureError(f"{start.size} lead-in edges against {end.size} stage-16 edges: an edge was lost")
    start = start[:end.size]
    spacing = np.median(np.diff(start))
    if abs(spacing / (DIVIDE * period) - 1) > 0.01:
        raise MeasureError(f"lead-in edges are {spacing * 1e9:.3f} ns apart, not {DIVIDE} periods")
    delay = end - start
    if np.any(delay <= 0):
        raise MeasureError("a stage-16 edge comes before its lead-in edge")
    if np.any(np.abs(np.diff(delay)) > period / 2):
        raise MeasureError("the line delay jumps by half a period or more: an edge was lost")
    return start, 100 * (delay - period) / period


def lock_cycles(times, errors, release, period=design.PERIOD):
    """Clock cycles from release to the edge after which the error stays inside the band.

    A run that never settles counts up to one replica period past its last edge.
    """
    after = times > release
    times, errors = times[after], errors[after]
    if errors.size == 0:
        raise MeasureError("no lead-in edge after the reset release")
    outside = np.nonzero(np.abs(errors) > LOCK_BAND_PCT)[0]
    if outside.size == 0:
        locked = times[0]
    elif outside[-1] + 1 < times.size:
        locked = times[outside[-1] + 1]
    else:
        locked = times[-1] + DIVIDE * period
    return int(math.ceil((locked - release) / period))


def figures(time, waves, period=design.PERIOD):
    """All figures of one run, from the named waveforms."""
    falls = crossings(time, waves["rst"], _level(waves["rst"]), "fall")
    if falls.size != 1:
        raise MeasureError(f"RST falls {falls.size} times, not once")
    release = float(falls[0])

    edges, errors = replica_errors(time, waves["x0"], waves["x16"], period)
    stop = float(time[-1])

    found = {
        "lock_cycles": lock_cycles(edges, errors, release, period),
        "replica_error_pct": float(np.mean(np.abs(errors[-(TAIL_CYCLES // DIVIDE):]))),
        "dll_current_ua": -1e6 * mean_current(time, waves["idd"], stop - TAIL_CYCLES * period, stop),
    }
    return found


def read(folder):
    time, values = read_wrdata(Path(folder) / WAVES, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    return run("dll_lock_post", lambda: figures(*read(folder)))


if __name__ == "__main__":
    sys.exit(main())
