import math
import re

import pytest

from volbias import bench, macro

FIXTURE = macro.FIXTURE


def test_bus_code_is_count_xor_36():
    assert bench.bus_code(36) == 0
    assert bench.bus_code(0) == 36
    assert bench.bus_code(37) == 1
    assert bench.bus_code(63) == 27
    assert sorted(bench.bus_code(count) for count in range(64)) == list(range(64))


@pytest.mark.parametrize("count", [-1, 64])
def test_bus_code_outside_range_raises(count):
    with pytest.raises(ValueError):
        bench.bus_code(count)


def test_bus_levels_lsb_first():
    assert bench.bus_levels(37, 1.2) == [1.2, 0, 0, 0, 0, 0]
    assert bench.bus_levels(0, 1.1) == [0, 0, 1.1, 0, 0, 1.1]


def fixture_levels(count, vdd=1.0):
    levels = {}
    rounding = float(re.search(r"rounding=([\d.]+)", FIXTURE.read_text()).group(1))
    for line in FIXTURE.read_text().splitlines():
        match = re.match(r"bbit(\d) bus\d 0 v = (.*)", line)
        if match:
            expression = match.group(2).replace("floor", "math.floor")
            expression = expression.replace("v(vdd)", repr(vdd)).replace("v(count)", repr(float(count)))
            levels[int(match.group(1))] = eval(expression, {"math": math, "rounding": rounding})
    return [levels[bit] for bit in range(6)]


def test_fixture_bus_follows_bus_code():
    for count in range(64):
        assert fixture_levels(count) == bench.bus_levels(count, 1.0)


def test_running_state_accepted():
    bench.running(20e-9, 1.2, 1.2)


@pytest.mark.parametrize("output, kickb", [(0.1e-9, 1.2), (200e-9, 1.2), (20e-9, 0.3), (-20e-9, 1.2)])
def test_stalled_or_injecting_core_raises(output, kickb):
    with pytest.raises(SystemExit):
        bench.running(output, kickb, 1.2)


def test_missing_run_folder_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(SystemExit):
        bench.run_folder()


def test_supply_voltage(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.1")
    assert bench.supply_voltage() == 1.1
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(ValueError):
        bench.supply_voltage()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        bench.supply_voltage()


def test_deck_sets_count_and_keeps_corner():
    corner = {"name": "tt", "header": "* header line", "netlist": "* netlist line"}
    text = macro.deck(corner, "vdd vdd 0 1.2", count=12)
    assert "vcount count 0 12" in text
    assert macro.COUNT_SOURCE not in text
    assert text.index("* header line") < text.index("* netlist line") < text.index("xdut ")
    assert text.rstrip().endswith(".end")


def test_deck_without_count_source_raises(monkeypatch, tmp_path):
    broken = tmp_path / "fixture.spice"
    broken.write_text(FIXTURE.read_text().replace(macro.COUNT_SOURCE, "vcount count 0 36"))
    monkeypatch.setattr(macro, "FIXTURE", broken)
    with pytest.raises(Exception):
        macro.deck({"name": "tt", "header": "", "netlist": ""}, "vdd vdd 0 1.2")


def test_error_pct():
    assert macro.error_pct(20e-9) == pytest.approx(0)
    assert macro.error_pct(20.6e-9) == pytest.approx(3)
    assert macro.error_pct(10e-9) == pytest.approx(-50)


def write_point(path, rows):
    path.write_text(" iout1 kickb supply extra\n" + "".join(f" {row}\n" for row in rows))
    return path


def test_operating_point_reads_one_running_row(tmp_path):
    point = bench.operating_point(write_point(tmp_path / "op.txt", ["2e-08 1.2 1.2 7"]), ["extra"])
    assert point == {"iout1": 2e-08, "kickb": 1.2, "supply": 1.2, "extra": 7.0}


@pytest.mark.parametrize("rows", [["2e-08 1.2 1.2 7", "2e-08 1.2 1.2 7"], ["1e-12 1.2 1.2 7"], ["2e-08 0.1 1.2 7"]])
def test_operating_point_refuses_rows_or_stalled_core(tmp_path, rows):
    with pytest.raises(SystemExit):
        bench.operating_point(write_point(tmp_path / "op.txt", rows))


def test_operating_point_without_a_column_raises(tmp_path):
    with pytest.raises(ValueError):
        bench.operating_point(write_point(tmp_path / "op.txt", ["2e-08 1.2 1.2 7"]), ["iout2"])
