# ------------------------------------------------------------------
# test_runtimes.py   run time of bench folders
# ------------------------------------------------------------------

import os

import pytest

from cestdc import runtimes


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_known_minutes_and_samples(tmp_path):
    make_run(tmp_path / "dll_lock" / "tt", 1000, 1000 + 14 * 60)
    make_run(tmp_path / "dll_lock" / "ss_cold", 1000, 1000 + 17 * 60)
    make_run(tmp_path / "line_mismatch" / "tt_sample_1", 0, 60)
    make_run(tmp_path / "line_mismatch" / "tt_sample_2", 0, 120)
    rows = runtimes.table(tmp_path)
    assert ("dll_lock", "tt", 14.0, 1) in rows
    assert ("dll_lock", "ss_cold", 17.0, 1) in rows
    assert ("line_mismatch", "tt", 3.0, 2) in rows


def test_empty_or_short_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        runtimes.table(tmp_path)
    (tmp_path / "buffer_ac" / "tt").mkdir(parents=True)
    (tmp_path / "buffer_ac" / "tt" / "run.sp").write_text("x")
    with pytest.raises(ValueError):
        runtimes.table(tmp_path)
