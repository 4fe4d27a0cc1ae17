import math
import re

import pytest

from volbias import bench, macro
from volbias.ngspice import NgspiceError

FIXTURE = macro.FIXTURE


def test_pin_levels_two_complement_lsb_first():
    assert bench.pin_levels(0, 1.2) == [0, 0, 0, 0, 0, 0]
    assert bench.pin_levels(1, 1.2) == [1.2, 0, 0, 0, 0, 0]
    assert bench.pin_levels(-1, 1.1) == [1.1] * 6
    assert bench.pin_levels(-32, 1.0) == [0, 0, 0, 0, 0, 1.0]
    assert bench.pin_levels(31, 1.0) == [1.0, 1.0, 1.0, 1.0, 1.0, 0]


@pytest.mark.parametrize("code", [-33, 32])
def test_pin_levels_outside_range_raises(code):
    with pytest.raises(ValueError):
        bench.pin_levels(code, 1.2)


def fixture_levels(code, vdd=1.0):
    text = FIXTURE.read_text()
    rounding = float(re.search(r"rounding=([\d.]+)", text).group(1))
    unsigned = re.search(r"bunsigned unsigned 0 v = (.*)", text).group(1)
    unsigned = unsigned.replace("v(code)", repr(float(code))).replace(" ? 1 : 0", " and 1 or 0")
    value = eval(unsigned)
    levels = {}
    for line in text.splitlines():
        match = re.match(r"bbit(\d) bus\d 0 v = (.*)", line)
        if match:
            expression = match.group(2).replace("floor", "math.floor")
            expression = expression.replace("v(vdd)", repr(vdd)).replace("v(unsigned)", repr(value))
            levels[int(match.group(1))] = eval(expression, {"math": math, "rounding": rounding})
    return [levels[bit] for bit in range(6)]


def test_fixture_bus_follows_pin_levels():
    for code in range(-32, 32):
        assert fixture_levels(code) == bench.pin_levels(code, 1.0)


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


CORE_NETLIST = "* netlist line\n.subckt core vdd vss\n.ends core\n"


def test_deck_sets_code_and_keeps_corner():
    corner = {"name": "tt", "header": "* header line", "netlist": CORE_NETLIST}
    text = macro.deck(corner, "vdd vdd 0 1.2", code=-12)
    assert "vcode code 0 -12" in text
    assert macro.CODE_SOURCE not in text
    assert text.index("* header line") < text.index("* netlist line") < text.index("xdut ")
    assert text.rstrip().endswith(".end")


def test_deck_takes_core_from_the_netlist_only():
    text = macro.deck({"name": "tt", "header": "", "netlist": CORE_NETLIST}, "vdd vdd 0 1.2")
    assert "circuits/core.spice" not in text
    assert f".include {macro.ROOT}/circuits/volbias.spice" in text
    assert text.lower().count(".subckt core ") == 1


@pytest.mark.parametrize("netlist", ["", "* core\n.subckt core_copy vdd\n.ends\n", ".subckt mirror_bank a b\n.ends\n"])
def test_deck_from_a_netlist_without_core_raises(netlist):
    with pytest.raises(NgspiceError):
        macro.deck({"name": "tt", "header": "", "netlist": netlist}, "vdd vdd 0 1.2")


def test_deck_without_code_source_raises(monkeypatch, tmp_path):
    broken = tmp_path / "fixture.spice"
    broken.write_text(FIXTURE.read_text().replace(macro.CODE_SOURCE, "vcode code 0 4"))
    monkeypatch.setattr(macro, "FIXTURE", broken)
    with pytest.raises(NgspiceError, match="has no line"):
        macro.deck({"name": "tt", "header": "", "netlist": CORE_NETLIST}, "vdd vdd 0 1.2")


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


def test_grounded_splits_only_coupling_capacitors():
    netlist = "\n".join([".subckt core vdd vss a b", "C1 a b 2f", "C2 a vss 3f", "c3 0 b 4f", "R1 a b 1k", ".ends core"])
    lines = macro.grounded(netlist).splitlines()
    assert "C1 a vss 2f" in lines and "C1_b b vss 2f" in lines
    assert "C2 a vss 3f" in lines and "c3 0 b 4f" in lines and "R1 a b 1k" in lines
    assert not any(line.split()[1:3] == ["a", "b"] for line in lines if line.startswith("C"))


def test_static_deck_holds_no_coupling_capacitor():
    netlist = CORE_NETLIST.replace(".ends core", "Cw0 vdd vss 1f\nCw1 vbn x 2f\n.ends core")
    corner = {"name": "tt", "header": "", "netlist": netlist}
    assert "Cw1 vbn x 2f" in macro.deck(corner, "vdd vdd 0 1.2")
    static = macro.deck(corner, "vdd vdd 0 1.2", static=True)
    assert "Cw1 vbn x 2f" not in static
    assert "Cw1 vbn vss 2f" in static and "Cw1_b x vss 2f" in static and "Cw0 vdd vss 1f" in static


def test_grounded_refuses_a_short_capacitor_line():
    with pytest.raises(NgspiceError):
        macro.grounded("C1 a b")
