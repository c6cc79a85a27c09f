# ------------------------------------------------------------------
# conversion.py   twelve starts in the 8-count window
# ------------------------------------------------------------------

import sys

from cestdc import design
from cestdc.benches import wholechip
from cestdc.benches.wholechip import Photon, Window

NEAR_EDGE     = 10e-12
BURST_PERIODS = 4


def starts():
    """Ten starts over every fine phase, three to a period in the first two, two beside a code boundary.

    Three pixels converting in one period load the array biases with their
    starving transitions together, as a burst of photons does. The thirteen
    pixels take two whole-circuit runs of six and seven, because ngspice's
    parser overflows on the co-simulated logic of more than eight pixels in
    one run (design note 4.18); each period's starts stay in one run.
    """
    photons = []
    for j in range(10):
        coarse = j % BURST_PERIODS
        fine = (1.6 * j + 0.5) * design.LSB
        photons.append(Photon(f"start{j}", design.T_LAT + coarse * design.PERIOD + fine, run=coarse % 2))
    for label, side in (("before_edge", -NEAR_EDGE), ("after_edge", NEAR_EDGE)):
        photons.append(Photon(label, design.T_LAT + 4 * design.PERIOD + side, run=1))
    photons.append(Photon("stale", -3e-9, expect_valid=False, run=0))
    return Window(design.SHORT, photons)


def figures(window, t_edge0, results, biases, insertion):
    timed = [r for r, p in zip(results, window.photons) if p.expect_valid]
    stale = [r for r, p in zip(results, window.photons) if not p.expect_valid]
    out = wholechip.code_figures(timed, t_edge0)
    out["strobes_max"] = max(r["strobes"] for r in results)
    out["stale_valid"] = int(any(r["valid"] for r in stale))
    out["insertion_ps"] = insertion * 1e12
    out["vctrl_v"] = biases["vctrl"]
    return out


if __name__ == "__main__":
    sys.exit(wholechip.main(starts, figures))
