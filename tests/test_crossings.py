import pytest

from crossings import run

LINE = run.command("dips", ["events"], ["slow_cold"], ["low=0.5"], 8)

CLEAN = """events slow_cold low=0.5: startup_us=315.59, error_pct=0.2, restart_us=350.05
row startup, met on the schematic: 315.6 us (at most 1000) at slow_cold
Not a sign-off. Schematic of startup; runs in build/crossings/dips/spec
"""

BROKEN = """events slow_cold: the post of bench events exited with 1: no dip; see /tmp/x/post.log
row core_vds_match, missed on the schematic: 16.338 mV (at most 15) at ff_wcs; 4 values
row startup, met on the schematic: 315.6 us (at most 1000) at slow_cold
"""


def test_clean_run_counts_nothing():
    text = run.section("dips", "A dip.", LINE, 0, CLEAN)
    assert "The run completed. Rows missed: 0. Failures: 0." in text
    assert "Not a sign-off" not in text
    assert "-j 8" not in text and "--out build/crossings/dips" in text


def test_missed_row_and_failed_run_counted():
    text = run.section("crossings", "Every block.", LINE, 1, BROKEN)
    assert "The run failed (exit status 1). Rows missed: 1. Failures: 1." in text
    assert "see /tmp" not in text


def test_recorded_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OUT", tmp_path)
    with pytest.raises(SystemExit):
        run.recorded("dips", ["events"], ["slow_cold"], [], 8)
    (tmp_path / "dips.log").write_text(CLEAN)
    (tmp_path / "dips.status").write_text("zero\n")
    with pytest.raises(SystemExit):
        run.recorded("dips", ["events"], ["slow_cold"], [], 8)
    (tmp_path / "dips.status").write_text("0\n")
    assert run.recorded("dips", ["events"], ["slow_cold"], [], 8)[1:] == (0, CLEAN)
