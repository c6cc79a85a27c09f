# ------------------------------------------------------------------
# tdc_full.py   three starts in the full 64-count window
# ------------------------------------------------------------------

import sys

from cestdc import design, measure
from cestdc.benches import wholechip
from cestdc.benches.wholechip import Photon, Window


def starts():
    """Early, middle and late in the window, at three fine phases."""
    photons = [Photon("early", design.T_LAT + 3 * design.PERIOD + 2.5 * design.LSB),
               Photon("middle", design.T_LAT + 31 * design.PERIOD + 8.3 * design.LSB),
               Photon("late", design.T_LAT + 63 * design.PERIOD + 13.7 * design.LSB)]
    return Window(design.FULL, photons)


def figures(window, t_edge0, results, biases, insertion):
    # A photon late in the window is still recharging when the run ends, so its
    # charge is left out of the mean.
    recovered = [r for r in results if r["recovered"]]
    if not recovered:
        raise measure.MeasureError("no pixel recharged before the end of the run")
    q_mean = sum(r["q_conversion"] for r in recovered) / len(recovered)
    i_idle = sum(r["i_idle"] for r in results) / len(results)
    out = wholechip.code_figures(results, t_edge0)
    out["pixel_analog_ua"] = measure.conversion_current(q_mean, i_idle, design.RATE) * 1e6
    out["charge_per_conversion_fc"] = q_mean * 1e15
    out["charged_pixels"] = len(recovered)
    out["idle_current_na"] = i_idle * 1e9
    return out


if __name__ == "__main__":
    sys.exit(wholechip.main(starts, figures))
