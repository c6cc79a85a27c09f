# ------------------------------------------------------------------
# crossed.py   block benches at the crossed corners
# ------------------------------------------------------------------

import argparse
import sys

from cestdc import sweep
from cestdc.spice import ROOT

CONFIG  = "sweeps/crossed.toml"
CORNERS = ["ss_cold_hv", "ff_hot_lv", "sf", "fs", "ss_hot_fast_rc", "ff_cold_slow_rc"]
BENCHES = ["line_range", "line_delay", "latch_decision", "buffer_ac", "front_end",
           "clock_insertion", "clock_load", "boundary_offset", "dll_lock", "array_bias_loop",
           "array_bias_mismatch", "rail_sensitivity", "burst_coupling", "conversion"]
RESULT  = ROOT / "doc" / "crossed_corners.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="bench to run (default: every one)")
    parser.add_argument("--corner", action="append", help="corner to run (default: every one)")
    args = parser.parse_args(argv)
    return sweep.sweep(CONFIG, args.bench or BENCHES, args.corner or CORNERS, RESULT,
                       "python3 -m cestdc.crossed (make crossed)", args.jobs, ROOT / "build" / "crossed")


if __name__ == "__main__":
    sys.exit(main())
