# ------------------------------------------------------------------
# test_crossed.py   parsing of crossed-corner runs
# ------------------------------------------------------------------

from cestdc import crossed

RUN = """line_range sf: t0=1.1216e-09..1.3179e-09, line_max_periods=3.1047, line_min_periods=0.40518
row line_range_min, met on the schematic: 0.405175 periods (at most 0.7) at sf
row loop_gain, missed on the schematic: 0.61 (at least 0.03, at most 0.5) at sf
Not a sign-off. Schematic of bias_mirror; runs in build/signoff/cestdc.sim.line_range/spec
"""


def test_rows_and_figures():
    records = crossed.parse("line_range", "sf", RUN)
    assert ("line_range", "sf", "line_range_min", "met", "0.405175") in records
    assert ("line_range", "sf", "loop_gain", "missed", "0.61") in records
    assert ("line_range", "sf", "line_max_periods", "printed", "3.1047") in records
    assert ("line_range", "sf", "t0", "printed", "1.1216e-09..1.3179e-09") in records


def test_other_corner_is_not_taken():
    records = crossed.parse("line_range", "fs", RUN)
    assert all(r[3] != "printed" for r in records)


def test_empty_or_garbled_run_fails():
    assert crossed.parse("dll_lock", "sf", "") == [("dll_lock", "sf", "run", "failed", "")]
    assert crossed.parse("dll_lock", "sf", "Traceback: no such bench\n")[0][3] == "failed"


def test_unmeasured_row_is_kept():
    text = "row code_error_short, not measured: 1 of 1 runs gave no value: at sf, timeout\n"
    assert crossed.parse("conversion", "sf", text) == [("conversion", "sf", "code_error_short", "not measured", "")]
