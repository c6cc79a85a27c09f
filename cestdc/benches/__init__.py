# ------------------------------------------------------------------
# __init__.py   shared entry of the command and post benches
# ------------------------------------------------------------------

import sys

from cestdc.measure import MeasureError
from cestdc.spice import SimulationError


def run(label, compute):
    """Print compute()'s figures as 'name = value' and return 0, or print the error and return 1."""
    try:
        found = compute()
    except (MeasureError, SimulationError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
