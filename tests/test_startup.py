import numpy as np
import pytest

from benches import startup

SCHEMATIC = """* cells
.subckt core vdd vss vbp vcp vbn x
xmp3a pb vbp vdd vdd sg13_lv_pmos w=2u l=40u
.ends core
.subckt startup vdd vss vbp x
xck kickb vss cap_cmim w=15u l=15u
xms kickb vbp vdd vdd sg13_lv_pmos w=0.5u l=10u
xmia vss kickb vbp vdd sg13_lv_pmos w=0.5u l=10u
xmix x kickb vdd vdd sg13_lv_pmos w=0.3u l=40u
cw1 kickb vss 5f
.ends startup
"""

# drain and source swapped on two devices, a continuation line and the extraction's own names
EXTRACTED = """.subckt startup vdd vss vbp x
X0 vdd vbp kickb vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X1 kickb vss cap_cmim l=15u w=15u
X2 x kickb vdd vdd
+ sg13_lv_pmos ad=0.102p pd=1.28u w=0.3u l=40u pre_layout=0
X3 vbp kickb vss vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
Cw0 kickb vbp 4.59e-15
.ends
"""


def test_schematic_devices_by_role():
    assert startup.startup_devices(SCHEMATIC) == {
        "sense": ("xms", "sg13_lv_pmos"), "inject_vbp": ("xmia", "sg13_lv_pmos"), "inject_x": ("xmix", "sg13_lv_pmos")}


def test_extracted_devices_by_role():
    assert startup.startup_devices(EXTRACTED) == {
        "sense": ("x0", "sg13_lv_pmos"), "inject_vbp": ("x3", "sg13_lv_pmos"), "inject_x": ("x2", "sg13_lv_pmos")}


def test_probe_names_the_psp_instance():
    assert startup.probe("x0", "sg13_lv_pmos") == "@n.xdut.xstartup.x0.nsg13_lv_pmos[ids]"


@pytest.mark.parametrize("netlist, message", [
    (SCHEMATIC.replace("xms kickb vbp vdd", "xms kickb vbn vdd"), "has no known role"),
    (SCHEMATIC.replace("xmix x kickb vdd vdd sg13_lv_pmos", "xmix x kickb vdd vdd sg13_lv_nmos"), "has no known role"),
    (SCHEMATIC.replace("xmia vss kickb vbp vdd sg13_lv_pmos w=0.5u l=10u\n", ""), "0 inject_vbp"),
    (SCHEMATIC.replace("cw1", "xms2 kickb vbp vdd vdd sg13_lv_pmos w=0.5u l=10u\ncw1"), "2 sense"),
    (SCHEMATIC.replace("xmix x kickb vdd vdd", "xmix x kickb vdd"), "cannot read"),
    (SCHEMATIC.replace(".subckt startup", ".subckt kick"), "0 startup subcircuits"),
    (SCHEMATIC + EXTRACTED, "2 startup subcircuits"),
    ("", "0 startup subcircuits"),
])
def test_unexpected_start_up_fails(netlist, message):
    with pytest.raises(SystemExit, match=message):
        startup.startup_devices(netlist)


def test_schematic_of_a_block_in_the_netlist_fails():
    with pytest.raises(SystemExit, match="holds core"):
        startup.schematics(SCHEMATIC, ["core", "mirror_bank"])


def test_schematics_are_read_in_order():
    text = startup.schematics(EXTRACTED, ["core"])
    assert text.index(".subckt core") < text.index(".subckt trim_array")


@pytest.mark.parametrize("value, code", [(None, 0), ("-32", -32), ("31", 31), ("4.0", 4)])
def test_trim_code_from_the_corner(monkeypatch, value, code):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", value)
    assert startup.trim_code() == code


@pytest.mark.parametrize("value", ["32", "-33", "1.5", "one"])
def test_trim_code_outside_the_range_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises((SystemExit, ValueError)):
        startup.trim_code()


TAU = 50e-6


def start_record(final=20e-9, delay=0.0):
    time = np.linspace(0, 3e-3, 3001)
    rise = np.where(time > delay, 1 - np.exp(-(time - delay) / TAU), 0.0)
    return {"time": time, "iout1": final * rise, "sense": np.full(time.size, -1e-12),
            "inject_vbp": np.full(time.size, 2e-12), "inject_x": np.full(time.size, 0.5e-12)}


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_report_of_a_first_order_start(capsys):
    startup.report(start_record(), 1)
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(TAU * np.log(20) * 1e6, rel=0.01)
    assert result["final_na"] == pytest.approx(20, rel=1e-6)
    assert result["startup_current_na"] == pytest.approx(0.0035, rel=1e-6)


def test_report_counts_from_the_ramp(capsys):
    startup.report(start_record(delay=100e-6), 1)
    assert figures(capsys)["settle_us"] == pytest.approx(100 + TAU * np.log(20) * 1e6, rel=0.01)


def test_report_of_a_stalled_core_fails():
    with pytest.raises(SystemExit, match="never reached"):
        startup.report(start_record(final=20e-9), startup.RANGES["high"])


def test_report_without_a_probe_fails():
    record = start_record()
    del record["inject_x"]
    with pytest.raises(KeyError):
        startup.report(record, 1)
