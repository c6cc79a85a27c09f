# ------------------------------------------------------------------
# spice.py   ngspice runs and their result files
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


ROOT = Path(__file__).resolve().parent.parent

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*(?:targ|from|at|$)")
FAILED = re.compile(r"(measure\s+'?\w+'?\s+failed|failed\s+.*measure|Error:|ERROR|"
                    r"Timestep too small|simulation\(s\) aborted|doAnalyses)", re.IGNORECASE)


def expand(text):
    """Replace the $ROOT token that decks use for project files."""
    return text.replace("$ROOT", str(ROOT))


def run(deck_path, workdir, tolerated=None):
    """Run ngspice in batch mode and return its log; raise on any failure.

    No wall-clock limit is set here: a run's length follows the machine's
    load, so such a limit decides by load and not by the circuit (design note
    4.17). Every transient ends at its own stop time, and the sign-off
    bench's own time-out still bounds a run that would hang.

    A failure line that matches the regular expression `tolerated` is left to
    the caller, which must then check that every figure it needs is present.
    """
    deck_path = Path(deck_path)
    log_path = Path(workdir) / (deck_path.stem + ".log")
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")

    # A run killed by a signal fails at once. The kills seen in whole-circuit
    # runs came from a deterministic overflow in ngspice's parser that the
    # benches now stay clear of (design note 4.18), so running again only
    # repeats them.
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode < 0:
        raise SimulationError(f"{deck_path.name}: ngspice killed by signal {-done.returncode}, see {log_path}")
    if done.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit {done.returncode}, see {log_path}")
    bad = [line for line in text.splitlines()
           if FAILED.search(line) and not (tolerated and re.search(tolerated, line))]
    if bad:
        raise SimulationError(f"{deck_path.name}: {bad[0].strip()} (see {log_path})")
    return text


def measures(log_text, names, optional=()):
    """Pick the named .meas results out of an ngspice log; every name not optional must be there."""
    found = {}
    for line in log_text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found and name not in optional]
    if missing:
        raise SimulationError("measures missing from the log: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names if name.lower() in found}


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, values[columns])."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform file ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {table.shape[1]}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time does not increase")
    return time, table[:, 1::2].T


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file into {vector name: values}; names lose any v( )."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SimulationError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array([float(token) for index, token in enumerate(tokens) if index % (count + 1)])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable value ({error})") from error
    table = table.reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}
