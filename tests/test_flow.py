import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def slacks():
    return {
        "slow": flow.parse_slacks(case("flow_slow.rpt"), "slow"),
        "fast": flow.parse_slacks(case("flow_fast.rpt"), "fast"),
    }


# timing reports
def test_known_answer(slacks):
    assert slacks["slow"] == {"max": 46.6616, "min": 52.2646}
    assert slacks["fast"] == {"max": 47.4394, "min": 52.1074}


def test_worst_over_corners(slacks):
    # setup is worse at the slow corner and hold at the fast one
    assert flow.worst(slacks, "max") == 46.6616
    assert flow.worst(slacks, "min") == 52.1074


def test_worst_with_corners_swapped(slacks):
    swapped = {"slow": slacks["fast"], "fast": slacks["slow"]}
    assert flow.worst(swapped, "max") == 46.6616
    assert flow.worst(swapped, "min") == 52.1074


def test_negative_slack_stays_negative(slacks):
    violated = flow.parse_slacks(case("flow_violated.rpt"), "slow")
    assert violated == {"max": -1.8384, "min": 3.7646}
    assert flow.worst({"slow": violated, "fast": slacks["fast"]}, "max") == -1.8384
    assert flow.worst({"slow": slacks["slow"], "fast": violated}, "max") == -1.8384


def test_missing_corner_fails(slacks):
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.worst({"slow": slacks["slow"]}, "max")


@pytest.mark.parametrize("old, new, message", [
    ("-1.8384   slack (VIOLATED)", "1.8384   slack (VIOLATED)", "marked VIOLATED"),
    ("3.7646   slack (MET)", "-3.7646   slack (MET)", "marked MET"),
    ("-1.8384   slack", "-1.83x84   slack", "cannot read"),
    ("Path Type: min\n", "", "no path type"),
    ("Path Type: min", "Path Type: max", "two max paths"),
])
def test_garbled_report_fails(old, new, message):
    text = case("flow_violated.rpt")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slacks(text.replace(old, new, 1), "slow")


def test_cut_report_fails():
    text = case("flow_slow.rpt")
    with pytest.raises(flow.FlowError, match="no min path"):
        flow.parse_slacks(text[:text.index("Path Type: min")] + "No paths found.\n", "slow")
    with pytest.raises(flow.FlowError, match="no max or min path"):
        flow.parse_slacks("No paths found.\n", "slow")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "flow_slow.rpt", "timing report")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.FlowError, match="is empty"):
        flow.read_text(tmp_path / "empty.rpt", "timing report")
    with pytest.raises(flow.FlowError, match="router report"):
        flow.read_text_or_empty(tmp_path / "5_route_drc.rpt")


# corners the flow loaded
def test_flow_corners_known_answer():
    corners = flow.flow_corners(case("flow_report.log"))
    assert list(corners) == ["slow", "fast"]
    assert corners["slow"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert corners["fast"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_flow_corner_missing_fails():
    text = "\n".join(line for line in case("flow_report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.flow_corners(text)


# detailed route
def test_route_known_answers():
    assert flow.parse_route(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0
    assert flow.parse_route(case("flow_route_left.log"), case("flow_route_left.rpt")) == 12


def test_route_count_and_report_disagree():
    with pytest.raises(flow.FlowError, match="counted 0 violations and its report lists 12"):
        flow.parse_route(case("flow_route_clean.log"), case("flow_route_left.rpt"))
    with pytest.raises(flow.FlowError, match="counted 12 violations and its report lists 0"):
        flow.parse_route(case("flow_route_left.log"), "")


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "no finished route"),
    ("Number of violations = 12.", "Number of violations = many.", "cannot read"),
    ("[INFO DRT-0198] Complete detail routing.\n", "[INFO DRT-0198] Complete detail routing.\n"
     "[INFO DRT-0199]   Number of violations = 3.\n", "ends before the route is complete"),
])
def test_garbled_route_log_fails(old, new, message):
    text = case("flow_route_left.log")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route(text.replace(old, new, 1), case("flow_route_left.rpt"))


def test_route_log_with_no_count_fails():
    text = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no finished route"):
        flow.parse_route(text, "")


# the whole bench without a routed result
def test_bench_without_result_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "benches.flow"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "flow bench:" in result.stderr
    assert "=" not in result.stdout


def test_database_older_than_the_rtl_fails(tmp_path, monkeypatch):
    results = tmp_path / "results"
    results.mkdir()
    database = results / "6_final.odb"
    database.write_text("odb")
    rtl = tmp_path / "trim_decoder.sv"
    rtl.write_text("module trim_decoder; endmodule\n")
    os.utime(database, (1_000_000, 1_000_000))
    monkeypatch.setattr(flow, "RESULTS", results)
    monkeypatch.setattr(flow, "RTL", rtl)
    monkeypatch.setattr(flow.shutil, "which", lambda name: "/bin/true")
    with pytest.raises(flow.FlowError, match="older than"):
        flow.main(tmp_path)
