# ------------------------------------------------------------------
# conversion.py   twelve starts in the 8-count window
# ------------------------------------------------------------------

import sys

from cestdc import design, measure
from cestdc.benches import wholechip
from cestdc.benches.wholechip import Photon, Window

NEAR_EDGE = 10e-12


def starts():
    """Ten starts over every fine phase and six coarse periods, two beside a code boundary."""
    photons = []
    for j in range(10):
        coarse = j % 7
        fine = (1.6 * j + 0.5) * design.LSB
        photons.append(Photon(f"start{j}", design.T_LAT + coarse * design.PERIOD + fine))
    for label, side in (("before_edge", -NEAR_EDGE), ("after_edge", NEAR_EDGE)):
        photons.append(Photon(label, design.T_LAT + 4 * design.PERIOD + side))
    photons.append(Photon("stale", -3e-9, expect_valid=False))
    return Window(design.SHORT, photons)


def figures(window, t_edge0, results, biases, insertion):
    timed = [r for r, p in zip(results, window.photons) if p.expect_valid]
    errors = measure.code_errors([r["code"] for r in timed], [r["t_photon"] for r in timed],
                                 t_edge0, design.T_LAT, valid=[r["valid"] for r in timed])
    invalid = sum(1 for r in timed if not r["valid"])
    out = {"code_error_lsb": measure.worst(errors),
           "invalid_codes": invalid,
           "strobes_min": min(r["strobes"] for r in timed),
           "strobes_max": max(r["strobes"] for r in results),
           "stale_valid": int(any(r["valid"] for r, p in zip(results, window.photons) if not p.expect_valid)),
           "insertion_ps": insertion * 1e12,
           "vctrl_v": biases["vctrl"]}
    for r, error in zip(timed, errors):
        out[f"code_{r['label']}"] = r["code"]
        out[f"error_{r['label']}"] = error
    return out


if __name__ == "__main__":
    sys.exit(wholechip.main(starts, figures))
