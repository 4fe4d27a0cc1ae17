import pytest

from benches import extracted

SCHEMATIC = ".param step=0.02 rbase=1e6\n.param rpermicron=1000 rheads=0\n"


def core(length=None, nodes=None, junctions="ad=0.5p pd=3u as=0.5p ps=3u"):
    lengths = extracted.unit_lengths(SCHEMATIC)
    lines = [".subckt core vdd vss t1", f"X0 a t1 vss vss sg13_lv_nmos {junctions} w=1u l=1u",
             "X1 b vdd vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u"]
    for k in range(1, 64):
        low, high = "vss" if k == 1 else f"n{k - 1}", f"n{k}"
        if nodes and k in nodes:
            low, high = nodes[k]
        drawn = lengths[k] * (length[k] if length and k in length else 1)
        lines.append(f"X{k + 1} {high} {low} vss rhigh l={drawn * 1e6:.4f}u w=0.5u b=0")
    lines.append("X99 vss vss vss rhigh l=5u w=0.5u b=0")
    return "\n".join(lines + [".ends core", ""])


def test_clean_core():
    assert extracted.check(core(), SCHEMATIC) == (2, [], 64, [])


def test_unit_lengths_follow_the_formula():
    lengths = extracted.unit_lengths(SCHEMATIC)
    assert lengths[63] == pytest.approx(20e-6)
    assert lengths[1] == pytest.approx(20e-6 * 1.02**62)


def test_transistor_without_junctions_counted():
    assert extracted.check(core(junctions="w=1u"), SCHEMATIC)[1] == ["X0"]
    assert extracted.check(core(junctions="ad=0 pd=3u as=0.5p ps=3u"), SCHEMATIC)[1] == ["X0"]


def test_unit_off_its_length_counted():
    assert extracted.check(core(length={5: 1.017}), SCHEMATIC)[3] == [5]
    assert extracted.check(core(length={5: 1.0005}), SCHEMATIC)[3] == []


def test_units_in_reverse_order_all_missed():
    lengths = extracted.unit_lengths(SCHEMATIC)
    reversed_core = core(length={k: lengths[64 - k] / lengths[k] for k in range(1, 64)})
    assert extracted.check(reversed_core, SCHEMATIC)[3] == [k for k in range(1, 64) if k != 32]


def test_shorted_dummy_needs_no_junctions():
    dummy = core().replace("X99 vss", "X98 vss vss vss vss sg13_lv_nmos w=8u l=20u\nX99 vss")
    assert extracted.check(dummy, SCHEMATIC)[:2] == (3, [])


def test_nodes_named_after_the_instance():
    flat = core().replace(" n", " xtrim_n")
    assert extracted.check(flat, SCHEMATIC)[3] == []
    assert extracted.check(flat.replace("xtrim_n7 ", "xtrim_n8 "), SCHEMATIC)[3] != []


def test_unit_between_other_nodes_counted():
    assert extracted.check(core(nodes={7: ("n5", "n7")}), SCHEMATIC)[3] == [7]


@pytest.mark.parametrize("netlist", ["", ".subckt volbias a b\nX0 a b c vss sg13_lv_nmos w=1u l=1u\n.ends\n",
                                     core().replace("l=", "l=fat")])
def test_missing_or_garbled_netlist_raises(netlist):
    with pytest.raises(ValueError):
        extracted.check(netlist, SCHEMATIC)


def test_schematic_without_parameters_raises():
    with pytest.raises(ValueError):
        extracted.check(core(), ".param step=0.02\n")
