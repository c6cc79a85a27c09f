# ------------------------------------------------------------------
# runtimes.py   run time of each bench in a signoff run
# ------------------------------------------------------------------

import sys
from pathlib import Path

from cestdc.spice import ROOT

SPEC = ROOT / "build" / "signoff" / "cestdc" / "spec"


def run_minutes(folder):
    """Minutes from a run folder's first file to its last write; a folder with fewer than two files is an error."""
    times = sorted(path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file())
    if len(times) < 2:
        raise ValueError(f"{folder}: too few files to time the run")
    return (times[-1] - times[0]) / 60


def table(spec=SPEC, corners=("tt", "ss_cold")):
    """Rows of bench, corner and minutes; mismatch samples are summed per bench."""
    rows = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for corner in corners:
            runs = sorted(bench.glob(f"{corner}_sample_*")) or [bench / corner]
            runs = [run for run in runs if run.is_dir()]
            if runs:
                rows.append((bench.name, corner, sum(run_minutes(run) for run in runs), len(runs)))
    if not rows:
        raise ValueError(f"{spec}: no bench runs found")
    return rows


def main(argv):
    spec = Path(argv[0]) if argv else SPEC
    try:
        rows = table(spec)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| bench | corner | minutes | runs |")
    print("|---|---|---|---|")
    for bench, corner, minutes, count in rows:
        print(f"| {bench} | {corner} | {minutes:.1f} | {count} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
