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


# routed netlist with supply pins
@pytest.fixture
def empty():
    return converter.read_empty_cells(CASES / "decoder_cells.spice")


@pytest.fixture
def routed():
    return (CASES / "decoder_routed.v").read_text()


def convert_routed(text, cells, empty):
    return converter.to_spice(converter.parse_netlist(text), cells, "decoder_routed.v", empty)


def test_cells_without_devices(empty):
    assert empty == {"sg13g2_fill_1", "sg13g2_fill_2"}


def test_routed_known_answer(routed, cells, empty):
    assert convert_routed(routed, cells, empty) == (CASES / "decoder_routed.spice").read_text()


def test_routed_keeps_every_cell_with_devices(routed, cells, empty):
    lines = convert_routed(routed, cells, empty).splitlines()
    assert "XDECAP_1_2 vdd vss sg13g2_decap_4" in lines
    assert "XANTENNA_1 code1 vdd vss sg13g2_antennanp" in lines
    assert not any("FILLER" in line for line in lines)
    assert "* left out, as their subcircuits hold no devices: 2 sg13g2_fill_1, 1 sg13g2_fill_2" in lines


def test_routed_port_takes_its_net(routed, cells, empty):
    lines = convert_routed(routed, cells, empty).splitlines()
    assert "Xsmall therm3 vdd vss sg13g2_tielo" in lines
    assert not any(" net " in f" {line} " for line in lines)


def test_without_the_empty_list_fill_is_an_error(routed, cells):
    with pytest.raises(converter.NetlistError, match="unknown cell sg13g2_fill_1"):
        convert_routed(routed, {name: ports for name, ports in cells.items() if "fill" not in name}, set())


@pytest.mark.parametrize("old, new, message", [
    (".B(net5),\n    .Y(therm[0]),\n    .VDD(VDD)", ".B(net5),\n    .Y(therm[0]),\n    .VDD(VSS)", "supply pin VDD of _2_ is on VSS"),
    (".Y(therm[1]),\n    .VDD(VDD),\n", ".Y(therm[1]),\n", "pin VDD of _3_ is not connected"),
    (".X(therm[2]),\n    .VDD(VDD),\n    .VSS(VSS)", ".X(therm[2]),\n    .VDD(VDD),\n    .VSS(_0_)", "supply pin VSS of _4_ is on _0_"),
    ("assign therm[3] = net;", "assign therm[3] = code[0];", "joins two ports"),
    ("assign therm[3] = net;", "assign therm[3] = VSS;", "joins two ports or a supply"),
    ("assign therm[3] = net;", "assign therm[3] = net;\n assign therm[2] = net;", "joins two ports"),
    ("assign therm[3] = net;", "", "therm3 reaches no cell"),
    (".A(code[1]),\n    .VDD(VDD)", ".A(code[1]),\n    .C(VDD)", "no pin C"),
])
def test_broken_routed_netlist_raises(routed, cells, empty, old, new, message):
    assert old in routed
    with pytest.raises(converter.NetlistError, match=message):
        convert_routed(routed.replace(old, new, 1), cells, empty)
