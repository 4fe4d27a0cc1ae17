import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("netlist_to_spice", ROOT / "flow/netlist_to_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)


@pytest.fixture
def cells():
    return converter.read_cell_ports(CASES / "decoder_cells.spice")


@pytest.fixture
def small():
    return (CASES / "decoder_small.v").read_text()


def convert(text, cells):
    return converter.to_spice(converter.parse_netlist(text), cells, "decoder_small.v")


def test_cell_ports_follow_the_subcircuit_line(cells):
    assert cells["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_known_answer(small, cells):
    assert convert(small, cells) == (CASES / "decoder_small.spice").read_text()


def test_port_tied_to_port_gets_a_buffer(small, cells):
    lines = convert(small, cells).splitlines()
    assert "Xport_buffer_0 therm2 code0 vdd vss sg13g2_buf_1" in lines
    assert not any(line.startswith("assign") for line in lines)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_nand2_1 _2_", "sg13g2_nand2_9 _2_", "unknown cell"),
    ("    .B(code[0]),\n", "", "not connected"),
    (".B(code[0])", ".B()", "left open"),
    (".B(code[0])", ".C(code[0])", "no pin C"),
    (".B(code[0])", ".B(1'h1)", "tie cell"),
    (".B(code[0])", ".B(code)", "bus code"),
    (".B(code[0])", ".B(code[2])", "outside the bus"),
    ("assign therm[2] = code[0];", "assign therm[2] = 1'h0;", "tie cell"),
    ("assign therm[2] = code[0];", "assign therm[2] = _0_;", "left in the netlist"),
    ("assign therm[2] = code[0];", "assign _0_ = code[0];", "left in the netlist"),
    ("assign therm[2] = code[0];", "", "therm2 reaches no cell"),
    ("\\low[0] ", "_1_", "two instances"),
    ("wire _0_;", "wire _0_, therm0;\n  sg13g2_inv_1 extra (.A(code[0]), .Y(therm0));", "two nets"),
    (".A(_0_),", ".A(_9_),", "not declared"),
    ("endmodule", "", "ends early"),
    ("endmodule", "endmodule\nmodule other(); endmodule", "more than one module"),
    ("    .A(code[1]),", "    .A(code[1]) @", "cannot read"),
])
def test_broken_netlist_raises(small, cells, old, new, message):
    assert old in small
    with pytest.raises(converter.NetlistError, match=message):
        convert(small.replace(old, new, 1), cells)


def test_missing_files_raise(tmp_path):
    with pytest.raises(OSError):
        converter.read_cell_ports(tmp_path / "cells.spice")


def test_empty_cell_file_raises(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(converter.NetlistError):
        converter.read_cell_ports(empty)
