# ------------------------------------------------------------------
# boundary_offset_post.py   boundary offset and latency in LSB
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from cestdc import design
from cestdc.benches import run
from cestdc.measure import MeasureError
from cestdc.spice import MEASURE

LOG = "run.log"
NEEDED = ["capture_ps", "zero_ps"]


def printed(text, names=NEEDED):
    """The named figures of a deck's log; each must be printed exactly once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("the deck printed no " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError("not a number: " + ", ".join(bad))
    return found


def figures(capture_ps, zero_ps, lsb=design.LSB, t_lat=design.T_LAT):
    """Boundary offset and latency error, both in LSB.

    Both times are photon times against the CLKW edge at the pixel: the
    capture boundary, after which the photon goes to the next edge, and the
    zero, whose lead-in edge crosses at the sampling instant. The boundary
    offset is the zero less the capture boundary.
    """
    lsb_ps = lsb * 1e12
    return {"b_lsb": (zero_ps - capture_ps) / lsb_ps,
            "latency_error_lsb": (zero_ps - t_lat * 1e12) / lsb_ps}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        log = folder / LOG
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        return figures(**printed(log.read_text(errors="replace")))

    return run("boundary_offset_post", compute)


if __name__ == "__main__":
    sys.exit(main())
