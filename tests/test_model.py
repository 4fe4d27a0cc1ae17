import math
from dataclasses import replace

import numpy as np
import pytest

from benches import model as bench
from volbias import model
from volbias.model import Blocks, Die, DieResult, ModelError
from volbias.ngspice import NgspiceError

DESIGN = {"step": 0.017, "rbase": 1.78e6, "rpermicron": 3238.0, "rheads": 320.0}
TEMPS = (0, 27, 70)
CURRENT = np.geomspace(1e-9, 100e-9, 41)
VOUT = np.array([0.3, 0.6, 0.9])
SUPPLY = np.array([1.0, 1.2, 1.4])


def ranged(low, high, size):
    return np.array([np.full((3, size), low), np.full((3, size), high)], dtype=float)


def ideal(**changes):
    """Blocks of a weak-inversion pair, an exact copy with no leakage and a string at its design value."""
    ut_ln8 = np.array([[model.thermal_voltage(t) * math.log(8)] * CURRENT.size for t in TEMPS])
    fields = dict(
        temps=TEMPS, current=CURRENT, v_r=ut_ln8, slope=np.array([1.25, 1.25, 1.25]),
        gm_pmos=np.full((3, CURRENT.size), 20.0), gate_vbp=ranged(0, 0, CURRENT.size),
        unit=ranged(0, 0, CURRENT.size), off_leak=np.zeros((3, CURRENT.size)),
        gate_vbn=ranged(0, 0, CURRENT.size), gm_bank=ranged(30, 30, CURRENT.size),
        sink=ranged(0, 0, CURRENT.size), vout=VOUT, sink_vout=ranged(0, 0, VOUT.size), vout_ref=0.6,
        supply=SUPPLY, unit_vdd=ranged(0, 0, SUPPLY.size), supply_ref=1.2,
        r_switch=np.full((3, SUPPLY.size), 400.0), rho=1.0, tc1=0.0,
    )
    fields.update(changes)
    return Blocks(**fields)


def string_at(count):
    return DESIGN["rbase"] * (1 + DESIGN["step"]) ** (63 - count)


def out(blocks, count, temp=27, vdd=1.2, vout=0.6, die=Die(), high=False):
    return float(model.output(blocks, die, count, temp, vdd, vout, DESIGN, high)[0])


def test_no_mismatch_gives_v_r_over_r():
    blocks = ideal(rho=1.1, r_switch=np.full((3, 3), 450.0))
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    for count in (0, 32, 63):
        expected = ut_ln8 / (1.1 * string_at(count) + count * 450.0)
        assert out(blocks, count) == pytest.approx(expected, rel=1e-9)


def test_string_of_design_is_geometric():
    sums = model.string_resistance(Die(), np.arange(64), DESIGN)
    assert sums == pytest.approx([string_at(count) for count in range(64)], rel=1e-12)


def test_inversion_term_adds_to_v_r():
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    blocks = ideal(v_r=ideal().v_r + 5e-3, r_switch=np.full((3, 3), 1e-6))
    assert out(blocks, 32) == pytest.approx((ut_ln8 + 5e-3) / string_at(32), rel=1e-6)
    assert float(model.d_inv(blocks, 27, 20e-9)) == pytest.approx(5e-3, rel=1e-9)


def test_temperature_coefficient_and_thermal_voltage():
    blocks = ideal(tc1=-2e-3, r_switch=np.full((3, 3), 1e-6))
    expected = model.thermal_voltage(70) * math.log(8) / (string_at(32) * (1 - 2e-3 * 43))
    assert out(blocks, 32, temp=70) == pytest.approx(expected, rel=1e-6)
    assert model.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_switches_count_in_series():
    blocks = ideal(r_switch=np.array([[300.0, 400.0, 500.0]] * 3))
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    assert out(blocks, 63, vdd=1.2) == pytest.approx(ut_ln8 / (string_at(63) + 63 * 400.0), rel=1e-9)
    assert out(blocks, 10, vdd=1.3) == pytest.approx(ut_ln8 / (string_at(10) + 10 * 450.0), rel=1e-9)


def test_sink_error_and_output_voltage():
    sink_vout = np.array([[[-0.002, 0.0, 0.003]] * 3, [[-0.004, 0.0, 0.001]] * 3])
    blocks = ideal(sink=ranged(-0.01, 0.02, CURRENT.size), sink_vout=sink_vout)
    plain = out(ideal(), 32)
    assert out(blocks, 32, vout=0.6) == pytest.approx(0.99 * plain, rel=1e-9)
    assert out(blocks, 32, vout=0.9) == pytest.approx(0.993 * plain, rel=1e-9)
    assert out(blocks, 32, vout=0.3) == pytest.approx(0.988 * plain, rel=1e-9)

    # the high range reads its own rows
    high = out(ideal(), 32, high=True)
    assert out(blocks, 32, vout=0.6, high=True) == pytest.approx(1.02 * high, rel=1e-9)
    assert out(blocks, 32, vout=0.3, high=True) == pytest.approx(1.016 * high, rel=1e-9)


def test_pair_threshold_over_slope_factor():
    die = Die(dvt_m1=1e-3, dvt_m2=-0.5e-3)
    blocks = ideal(r_switch=np.full((3, 3), 1e-6))
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    assert out(blocks, 32, die=die) == pytest.approx((ut_ln8 + 1.5e-3 / 1.25) / string_at(32), rel=1e-6)


def test_mirror_mismatch_in_the_log_and_copies():
    blocks = ideal(r_switch=np.full((3, 3), 1e-6))
    ut = model.thermal_voltage(27)

    # the m1 branch's pmos 1 mV high carries exp(-20 * 1 mV) less
    die = Die(dvt_pmos=(0.0, 1e-3, 0.0))
    expected = (ut * math.log(8) + ut * math.log(math.exp(-0.02))) / string_at(32)
    assert out(blocks, 32, die=die) == pytest.approx(expected, rel=1e-6)

    # the bank's copy and its sink
    die = Die(dvt_pmos=(0.0, 0.0, 1e-3), dvt_bank=(0.0, -1e-3), beta_bank=(0.0, 0.01))
    expected = out(blocks, 32) * math.exp(-0.02) * math.exp(0.03) * 1.01
    assert out(blocks, 32, die=die) == pytest.approx(expected, rel=1e-9)


def test_unit_errors_move_only_the_counts_below():
    string = [0.0] * 64
    string[0] = 0.01
    string[40] = 0.1
    die = Die(string=tuple(string))
    unit_40 = DESIGN["step"] * DESIGN["rbase"] * 1.017 ** 23
    sums = model.string_resistance(die, np.array([39, 40, 63]), DESIGN)
    assert sums[0] == pytest.approx(string_at(39) + 0.01 * DESIGN["rbase"] + 0.1 * unit_40, rel=1e-12)
    assert sums[1] == pytest.approx(string_at(40) + 0.01 * DESIGN["rbase"], rel=1e-12)
    assert sums[2] == pytest.approx(1.01 * DESIGN["rbase"], rel=1e-12)


def test_current_dependent_v_r_is_solved():
    # v_r rising 2 mV a decade of current
    v_r = ideal().v_r + 2e-3 * np.log10(CURRENT / 20e-9)
    blocks = ideal(v_r=v_r, r_switch=np.full((3, 3), 1e-6))
    current = out(blocks, 32)
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    assert current * string_at(32) == pytest.approx(ut_ln8 + 2e-3 * math.log10(current / 20e-9), rel=1e-7)


def bisect(equation, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (equation(low) > 0) == (equation(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_gate_current_on_vbp_leaves_the_pair_and_the_bank_short():
    blocks = ideal(gate_vbp=ranged(0.3e-9, 0.6e-9, CURRENT.size), r_switch=np.full((3, 3), 1e-6))
    ut = model.thermal_voltage(27)
    r = string_at(32)

    # m1's branch carries I - I_gp against m2's I, and the bank's input is the same I - I_gp
    for high, leak, ratio in ((False, 0.3e-9, 1), (True, 0.6e-9, 5)):
        current = bisect(lambda i: i * r - ut * math.log(8 * (1 - leak / i)), 5e-9, 50e-9)
        assert out(blocks, 32, high=high) == pytest.approx(ratio * (current - leak), rel=1e-7)
        assert current < ut * math.log(8) / r
    assert float(model.gate_share(blocks, 27, 20e-9)) == pytest.approx(0.015, rel=1e-9)


def test_bank_terms_in_each_range():
    blocks = ideal(unit=ranged(-0.03, -0.02, CURRENT.size), off_leak=np.full((3, CURRENT.size), 0.05e-9),
                   gate_vbn=ranged(0.2e-9, 1.0e-9, CURRENT.size), sink=ranged(0.004, 0.002, CURRENT.size),
                   r_switch=np.full((3, 3), 1e-6))
    current = model.thermal_voltage(27) * math.log(8) / string_at(32)
    assert out(blocks, 32) == pytest.approx(1.004 * (0.97 * current + 0.05e-9 - 0.2e-9), rel=1e-9)

    # the off units are on in the high range, so their leakage no longer counts
    assert out(blocks, 32, high=True) == pytest.approx(1.002 * (5 * 0.98 * current - 1.0e-9), rel=1e-9)


def test_copy_units_follow_the_supply():
    unit_vdd = np.array([[[-0.01, 0.0, 0.004]] * 3, [[-0.02, 0.0, 0.002]] * 3])
    blocks = ideal(unit=ranged(-0.03, -0.03, CURRENT.size), unit_vdd=unit_vdd, r_switch=np.full((3, 3), 1e-6))
    current = model.thermal_voltage(27) * math.log(8) / string_at(32)
    assert out(blocks, 32, vdd=1.2) == pytest.approx(0.97 * current, rel=1e-9)
    assert out(blocks, 32, vdd=1.1) == pytest.approx(0.965 * current, rel=1e-9)
    assert out(blocks, 32, vdd=1.3) == pytest.approx(0.972 * current, rel=1e-9)
    assert out(blocks, 32, vdd=1.1, high=True) == pytest.approx(5 * 0.96 * current, rel=1e-9)


def test_high_range_averages_the_five_units():
    blocks = ideal(r_switch=np.full((3, 3), 1e-6))
    low, high = out(blocks, 32), out(blocks, 32, high=True)
    assert high == pytest.approx(5 * low, rel=1e-12)

    # the high-range units leave the low range alone
    die = Die(dvt_high=(1e-3, 0.0, 0.0, 0.0), beta_high=(0.0, 0.05, 0.0, 0.0))
    assert out(blocks, 32, die=die) == pytest.approx(low, rel=1e-12)
    assert out(blocks, 32, die=die, high=True) == pytest.approx(high * (math.exp(-0.02) + 1.05 + 3) / 5, rel=1e-9)

    # the always-on unit counts fully in the low range and a fifth in the high
    die = Die(dvt_pmos=(0.0, 0.0, 1e-3))
    assert out(blocks, 32, die=die) == pytest.approx(low * math.exp(-0.02), rel=1e-9)
    assert out(blocks, 32, die=die, high=True) == pytest.approx(high * (math.exp(-0.02) + 4) / 5, rel=1e-9)


def test_unranged_block_result_has_no_high_range():
    with pytest.raises(ModelError):
        ideal().at("v_r", 27, 20e-9, high=True)
    assert float(ideal(unit=ranged(0.01, 0.02, CURRENT.size)).at("unit", 27, 20e-9, high=True)) == pytest.approx(0.02)


@pytest.mark.parametrize("conditions", [
    [(27, 1.1, 0.3), (0, 1.3, 1.0), (70, 1.2, 0.6), (27, 1.3, 0.9)],
    [(70, 1.2, 0.6), (27, 1.3, 0.9), (0, 1.3, 1.0), (27, 1.1, 0.3)],
])
def test_readings_match_one_output_at_a_time(conditions):
    blocks = ideal(tc1=-2e-3, sink_vout=ranged(0, 0, VOUT.size) + np.array([-0.002, 0.0, 0.003]),
                   unit_vdd=ranged(0, 0, SUPPLY.size) + np.array([-0.01, 0.0, 0.004]))
    die = Die(dvt_m1=1e-3, dvt_high=(2e-3, 0.0, 0.0, -1e-3))
    for high in (False, True):
        together = model.readings(blocks, die, 5, conditions, DESIGN, high)
        alone = [model.code_output(blocks, die, 5, *condition, DESIGN, high)[0] for condition in conditions]
        assert together == pytest.approx(alone, rel=1e-12)


@pytest.mark.parametrize("name, value", [
    ("v_r", np.zeros((2, CURRENT.size))),
    ("v_r", np.full((3, CURRENT.size), np.nan)),
    ("sink", None),
    ("gate_vbp", np.zeros((3, CURRENT.size))),
    ("sink_vout", ranged(0, 0, VOUT.size)[:, :, :2]),
    ("unit_vdd", ranged(0, np.nan, SUPPLY.size)),
    ("supply", SUPPLY[::-1]),
    ("slope", np.array([0.0, 1.2, 1.2])),
    ("rho", float("nan")),
    ("current", CURRENT[::-1]),
    ("temps", (27, 0, 70)),
])
def test_missing_or_garbled_block_result_fails(name, value):
    with pytest.raises((ModelError, TypeError, ValueError)):
        ideal(**{name: value})


def test_temperature_outside_simulated_fails():
    with pytest.raises(ModelError):
        out(ideal(), 32, temp=85)


def test_interpolation_between_corners():
    corners = {
        ("ss", "wcs"): ideal(v_r=ideal().v_r + 2e-3, rho=1.25),
        ("tt", "typ"): ideal(),
        ("ff", "bcs"): ideal(v_r=ideal().v_r - 4e-3, rho=0.75),
    }
    fast = model.interpolate(corners, 1.0, -1.0)
    assert fast.v_r == pytest.approx(ideal().v_r - 4e-3)
    assert fast.rho == pytest.approx(0.75)
    halfway = model.interpolate(corners, -0.5, 0.5)
    assert halfway.v_r == pytest.approx(ideal().v_r + 1e-3)
    assert halfway.rho == pytest.approx(1.125)
    with pytest.raises(ModelError):
        model.interpolate({key: value for key, value in corners.items() if key[0] != "ff"}, 0, 0)


def test_dies_repeat_with_the_seed_and_carry_the_kit_sigma():
    first = model.draw_dies(400, DESIGN, seed=5)
    assert first == model.draw_dies(400, DESIGN, seed=5)
    dvt = np.array([die.dvt_m1 for _, _, die in first])
    assert dvt.std() == pytest.approx(3.9e-3 / math.sqrt(160), rel=0.12)
    mos = np.array([process for process, _, _ in first])
    assert mos.std() == pytest.approx(1 / 3, rel=0.12)
    assert np.all(np.abs(mos) <= 1)


def test_unit_sigma_of_the_kit():
    # sheet 5% um over the root of 0.46 by 40 um, and 0.01 um over the root of 40 um of width
    assert model.unit_sigma(40) == pytest.approx(math.hypot(0.05 / math.sqrt(0.46 * 40), 0.01 / math.sqrt(40) / 0.46))


def result(output=(-1, 1), steps=(1.6, 1.8), spare=(6, 20), drift=(-14, 27)):
    return DieResult(3, output, steps, spare, drift)


@pytest.mark.parametrize("die, missed", [
    (result(), []),
    (result(output=(-3.1, 0)), ["output"]),
    (result(output=(0, 3.1)), ["output"]),
    (result(steps=(0.4, 1.8)), ["step"]),
    (result(steps=(1.0, 2.1)), ["step"]),
    (result(spare=(1, 9)), ["spare"]),
    (result(drift=(-26, 20)), ["drift"]),
    (result(drift=(-10, 36)), ["drift"]),
    (result(output=(-5, 0), spare=(-2, 30)), ["output", "spare"]),
])
def test_causes(die, missed):
    assert model.causes(die) == missed


def high(output=(-1, 1), drift=(-14, 27)):
    return DieResult(3, (-1, 1), (1.6, 1.8), (6, 20), (-14, 27), output, drift)


@pytest.mark.parametrize("die, missed", [
    (high(), []),
    (high(output=(-3.1, 0)), ["output"]),
    (high(output=(0, 3.1)), ["output"]),
    (high(drift=(-26, 20)), ["drift"]),
    (high(drift=(-10, 36)), ["drift"]),
    (high(output=(2.9, 3.2), drift=(-30, 0)), ["output", "drift"]),
])
def test_causes_in_the_high_range(die, missed):
    assert model.causes_high(die) == missed
    assert model.causes(die) == []


def test_high_range_unread_fails():
    with pytest.raises(ModelError):
        model.causes_high(result())
    with pytest.raises(ModelError):
        model.causes_high(high(drift=None))


def test_high_yield_counts_its_own_rows():
    population = [[]] * 985 + [["output"]] * 10 + [["drift"]] * 4 + [["output", "drift"]]
    share, counts = model.yield_summary(population, model.HIGH_CAUSES)
    assert share == pytest.approx(98.5)
    assert counts == {"output": 11, "drift": 5}
    assert model.yield_summary(population[::-1], model.HIGH_CAUSES) == (share, counts)
    with pytest.raises(ModelError):
        model.yield_summary([["step"]], model.HIGH_CAUSES)


def test_yield_of_a_known_population():
    population = [[]] * 990 + [["spare"]] * 7 + [["output", "drift"]] * 3
    share, counts = model.yield_summary(population)
    assert share == pytest.approx(99.0)
    assert counts == {"output": 3, "step": 0, "spare": 7, "drift": 3}
    assert model.yield_summary(population[::-1]) == (share, counts)
    with pytest.raises(ModelError):
        model.yield_summary([])
    with pytest.raises(ModelError):
        model.yield_summary([["noise"]])


def test_a_die_is_trimmed_and_judged():
    blocks = ideal(rho=1.05)
    judged = model.judge_die(blocks, Die(), DESIGN)
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    by_hand = [ut_ln8 / (1.05 * string_at(count) + 400 * count) for count in range(64)]
    assert judged.code == int(np.argmin(np.abs(np.array(by_hand) / 20e-9 - 1))) - 32 == 10
    assert judged.output_pct[0] == pytest.approx(100 * (by_hand[42] / 20e-9 - 1), rel=1e-6)
    assert model.causes(judged) == []

    # with v_r proportional to absolute temperature and no tc1, drift is the temperature ratio
    assert judged.drift_pct == pytest.approx((100 * (273.15 / 300.15 - 1), 100 * (343.15 / 300.15 - 1)), rel=1e-6)

    # a sheet 60% high leaves the target beyond the top code
    judged = model.judge_die(ideal(rho=1.6), Die(), DESIGN)
    assert "spare" in model.causes(judged)


def test_high_range_is_read_at_the_low_range_code():
    # copy units 2% low in the high range only, so the same code reads 2% low there
    blocks = ideal(rho=1.05, unit=ranged(0.0, -0.02, CURRENT.size))
    judged = model.judge_die(blocks, Die(), DESIGN)
    ut_ln8 = model.thermal_voltage(27) * math.log(8)
    at_code = ut_ln8 / (1.05 * string_at(42) + 400 * 42)
    assert judged.code == 10
    assert judged.high_output_pct[0] == pytest.approx(100 * (0.98 * at_code / 20e-9 - 1), rel=1e-6)
    assert judged.high_drift_pct == pytest.approx(judged.drift_pct, rel=1e-9)
    assert model.causes_high(judged) == []

    # 5% low in the high range misses its output limit and nothing else
    judged = model.judge_die(ideal(rho=1.05, unit=ranged(0.0, -0.05, CURRENT.size)), Die(), DESIGN)
    assert model.causes_high(judged) == ["output"]
    assert model.causes(judged) == []


def test_string_design_read_from_the_circuit():
    design = model.string_design()
    assert design["step"] == pytest.approx(0.017)
    assert 1e6 < design["rbase"] < 3e6


def test_string_design_missing_value_fails(tmp_path):
    path = tmp_path / "string.spice"
    path.write_text(".param step=0.017 rpermicron=3238 rheads=320\n")
    with pytest.raises(ModelError):
        model.string_design(path)


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.temp 27
"""


def test_header_process_read_and_replaced():
    assert bench.process_of(HEADER) == ("tt", "typ")
    slow = bench.at_process(HEADER, "ss", "wcs")
    assert bench.process_of(slow) == ("ss", "wcs")
    assert "cornerMOShv.lib mos_ss" in slow and "cap_typ" in slow and ".temp 27" in slow


@pytest.mark.parametrize("header", [
    HEADER.replace("res_typ", "res_nokit"),
    HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""),
    HEADER.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ff"),
])
def test_header_of_unknown_process_fails(header):
    with pytest.raises(SystemExit):
        bench.process_of(header)


class Plot:
    """A session whose vectors are given, and whose commands do nothing."""

    def __init__(self, **vectors):
        self.vectors = {name.replace("_branch", "#branch"): np.asarray(values, dtype=float)
                        for name, values in vectors.items()}

    def command(self, text):
        pass

    def vector(self, name):
        return self.vectors[name]


def test_unit_error_of_each_range():
    plot = Plot(vcopy0_branch=[19e-9, 9.7e-9], vcopies_branch=[76e-9, 0.2e-9], vx_branch=[20e-9, 10e-9])
    assert bench.unit_error(plot, high=False) == pytest.approx([-0.05, -0.03])
    assert bench.unit_error(plot, high=True) == pytest.approx([-0.05, 9.9 / 50 - 1])


def test_sweep_refuses_a_pair_at_its_servo_limit():
    good = Plot(**{"i-sweep": [1e-9, 2e-9], "vbn": [0.05, 0.1]})
    assert bench.sweep(good, "dc iset 1n 2n 1n", "i-sweep") == pytest.approx([1e-9, 2e-9])
    with pytest.raises(NgspiceError):
        bench.sweep(Plot(**{"i-sweep": [1e-9, 2e-9], "vbn": [0.05, -0.6]}), "dc iset 1n 2n 1n", "i-sweep")
    with pytest.raises(NgspiceError):
        bench.sweep(Plot(**{"i-sweep": [1e-9], "vbn": [0.05]}), "dc iset 1n 1n 1n", "i-sweep")


def test_term_of_the_gate_current_on_vbn():
    blocks = ideal(gate_vbn=ranged(0.2e-9, 1e-9, CURRENT.size))
    plain = out(ideal(), 32)
    reading = (Die(), 0, 27, 1.2, 0.6, DESIGN)
    assert bench.term_pct(blocks, "gate_vbn", *reading) == pytest.approx(-100 * 0.2e-9 / plain, rel=1e-6)
    assert bench.term_pct(blocks, "gate_vbn", *reading, high=True) == pytest.approx(-100 * 1e-9 / (5 * plain),
                                                                                     rel=1e-6)


def test_noise_device_totals_leave_out_their_sources():
    names = [
        "onoise_spectrum", "inoise_spectrum",
        "onoise_n.xdut.xcore.x3.nr1", "onoise_n.xdut.xcore.x3.nr1_body 1/f noise",
        "onoise_n.xdut.xbank.xmn1.nsg13_lv_nmos", "onoise_n.xdut.xbank.xmn1.nsg13_lv_nmos_igig",
        "onoise_rbus0",
    ]
    assert bench.device_totals(names) == [
        "onoise_n.xdut.xbank.xmn1.nsg13_lv_nmos", "onoise_n.xdut.xcore.x3.nr1", "onoise_rbus0"]


CORE = """.subckt core vdd vss vbp vcp vbn x t1
X2 m1d vbn vss vss sg13_lv_nmos w=8u l=20u
X3 a b vss rhigh l=27.385u w=0.5u b=0
X7 n1 t1 n2 vss sg13_lv_nmos w=1.5u l=0.13u
X29 pb vbp vdd vdd sg13_lv_pmos w=2u l=40u
X30 vdd vcp vcp vdd sg13_lv_pmos w=0.5u l=40u
X40 vbn vbn vss vss sg13_lv_nmos w=4u l=20u
Rfloat0 net_0_6_2_6 0 1e15
.ends
"""


@pytest.mark.parametrize("instance, block", [
    ("xdut.xcore.x2.nsg13_lv_nmos", "pair"),
    ("xdut.xcore.x3.nr1", "string"),
    ("xdut.xcore.x7.nsg13_lv_nmos", "string"),
    ("xdut.xcore.x29.nsg13_lv_pmos", "mirror"),
    ("xdut.xcore.x30.nsg13_lv_pmos", "other"),
    ("xdut.xcore.x40.nsg13_lv_nmos", "other"),
    ("xdut.xcore.xtrim.xu1.nr1", "string"),
    ("xdut.xbank.xmn1.nsg13_lv_nmos", "bank"),
    ("xdut.xstartup.xmk.nsg13_lv_pmos", "other"),
    ("rbus0", "other"),
    ("xdut.xcore.rfloat0", "other"),
])
def test_noise_blocks(instance, block):
    assert bench.noise_block(instance, bench.core_devices(CORE)) == block


def test_noise_of_a_device_the_core_lacks_fails():
    with pytest.raises(SystemExit):
        bench.noise_block("xdut.xcore.x99.nr1", bench.core_devices(CORE))
