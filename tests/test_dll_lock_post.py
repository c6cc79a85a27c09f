# ------------------------------------------------------------------
# test_dll_lock_post.py   lock figures on synthetic DLL waveforms
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from cestdc.benches import dll_lock_post as post

PERIOD = 2e-9
EDGE = 50e-12
RELEASE = 10.5e-9
EDGES = 120              # replica periods, two clock periods each
VDD = 1.2


def square(edges, width, start_high):
    """Corner times and values of a wave that falls at each edge and rises width later."""
    high, low = (VDD, 0.0) if start_high else (0.0, VDD)
    points = [(0.0, high)]
    for edge in edges:
        points += [(edge, high), (edge + EDGE, low), (edge + width, low), (edge + width + EDGE, high)]
    return points


def replica_error(cycle):
    """Error in % at clock cycle n after release: out of the band up to cycle 37, then 0.4."""
    if cycle <= 0:
        return -25.0
    if cycle <= 37:
        return -20.0 + 18.0 * cycle / 37
    return 0.4


def synthetic(folder, tau_n=200e-9, tau_p=300e-9, step_n=0.10, step_p=0.05, drop=None):
    first = 1.0e-9
    starts = [first + k * post.DIVIDE * PERIOD for k in range(EDGES)]
    cycles = [math.ceil((start - RELEASE) / PERIOD) for start in starts]
    ends = [start + PERIOD * (1 + replica_error(n) / 100) for start, n in zip(starts, cycles)]
    stop = starts[-1] + PERIOD
    ends = [end for end in ends if end + EDGE < stop]
    if drop is not None:
        del ends[drop]

    x0 = square(starts, PERIOD, True)
    x16 = square(ends, PERIOD, True)
    corners = {time for time, _ in x0 + x16}
    corners |= {RELEASE, RELEASE + EDGE, stop}
    corners |= set(np.arange(0.0, stop, 0.5e-9))
    time = np.array(sorted(t for t in corners if t <= stop))

    def wave(points):
        return np.interp(time, [p[0] for p in points], [p[1] for p in points])

    after = np.clip(time - RELEASE, 0, None)
    columns = {
        "rst": np.interp(time, [0, RELEASE, RELEASE + EDGE, stop], [VDD, VDD, 0, 0]),
        "x0": wave(x0),
        "x16": wave(x16),
        "vbn": 0.70 * (1 + step_n * np.exp(-after / tau_n)),
        "vbp": 0.35 * (1 - step_p * np.exp(-after / tau_p)),
        "vbn_r": np.full(time.size, 0.70),
        "vbp_r": np.full(time.size, 0.35),
        "idd": -180e-6 + 40e-6 * np.sin(2 * np.pi * time / PERIOD),
    }
    table = np.column_stack([part for name in post.COLUMNS for part in (time, columns[name])])
    np.savetxt(folder / post.WAVES, table)
    return folder


def run(folder, capsys):
    code = post.main([str(folder)])
    out = capsys.readouterr().out
    found = {}
    for line in out.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return code, found


def test_known_figures(tmp_path, capsys):
    code, found = run(synthetic(tmp_path), capsys)
    assert code == 0
    assert found["lock_cycles"] == 38
    assert found["replica_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert found["dll_current_ua"] == pytest.approx(180, abs=0.5)


def test_never_locked(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post, "LOCK_BAND_PCT", 0.3)
    _, found = run(synthetic(tmp_path), capsys)
    # The last edge with both ends in the run is at 473 ns, and one replica
    # period later is cycle 234 after the release.
    assert found["lock_cycles"] == 234


def test_lost_edge_fails(tmp_path, capsys):
    assert post.main([str(synthetic(tmp_path, drop=100))]) != 0
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert post.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / post.WAVES).write_text("0 1.2 0 0.0\n1e-9 garbage 1e-9 0.6\n")
    assert post.main([str(tmp_path)]) != 0
    np.savetxt(tmp_path / post.WAVES, np.zeros((10, 6)))
    assert post.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
