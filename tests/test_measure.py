import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from volbias import measure
from volbias.measure import (
    drift_pct,
    emit,
    mismatch_pct,
    noise_pct,
    read_table,
    settling,
    settling_after,
    spare_codes,
    spare_ends,
    spike,
    vds_figures,
    steps_pct,
    supply_current,
    window_mean,
    worst,
)

CASES = Path(__file__).parent / "cases"
TAU = 50e-6
TIME = np.linspace(0, 2e-3, 4001)


# settling

def test_first_order_rise():
    value = 20e-9 * (1 - np.exp(-TIME / TAU))
    settle, final, slope = settling(TIME, value)
    assert settle == pytest.approx(TAU * math.log(1 / 0.05), rel=1e-3)
    assert final == pytest.approx(20e-9, rel=1e-9)
    assert abs(slope) < 1e-6


def test_first_order_fall():
    value = 1 + np.exp(-TIME / TAU)
    settle, final, _ = settling(TIME, value)
    assert settle == pytest.approx(TAU * math.log(1 / 0.05), rel=1e-3)
    assert final == pytest.approx(1, rel=1e-9)


def test_delayed_step():
    delay = 0.3e-3
    value = np.where(TIME < delay, 0, 1 - np.exp(-(TIME - delay) / TAU))
    assert settling(TIME, value)[0] == pytest.approx(delay + TAU * math.log(20), rel=1e-3)


def test_dip_after_early_pass_through_band():
    delay = 0.3e-3
    value = np.where(TIME < delay, 1, 1 - np.exp(-(TIME - delay) / TAU))
    assert settling(TIME, value)[0] == pytest.approx(delay + TAU * math.log(20), rel=1e-3)


def test_drooping_tail():
    rate = 10.0

    def wave(t):
        return 1 - np.exp(-t / TAU) - rate * t

    settle, final, slope = settling(TIME, wave(TIME))
    window = 0.5e-3
    start = TIME[-1] - window
    expected_final = 1 - rate * (start + TIME[-1]) / 2
    assert final == pytest.approx(expected_final, rel=1e-6)
    assert settle == pytest.approx(brentq(lambda t: wave(t) - 0.95 * expected_final, 0, 1e-3), rel=1e-3)
    naive = brentq(lambda t: wave(t) - 0.95 * wave(TIME[-1]), 0, 1e-3)
    assert settle > naive * 1.005
    assert slope == pytest.approx(-100 * rate / expected_final * 1e-3, rel=1e-3)


def test_rising_tail_slope():
    value = 1 - np.exp(-TIME / TAU) + 10.0 * TIME
    _, final, slope = settling(TIME, value)
    assert slope == pytest.approx(100 * 10.0 / final * 1e-3, rel=1e-3)


def test_last_sample_outside_band():
    value = 1 - np.exp(-TIME / TAU)
    value[-1] = 1.2
    assert settling(TIME, value)[0] == math.inf


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        (TIME, TIME[:-1]),
        (TIME, np.where(TIME > 1e-3, np.nan, 1.0)),
        (TIME[::-1], np.ones_like(TIME)),
        (TIME[:100], np.ones(100)),
        (TIME, np.zeros_like(TIME)),
    ],
)
def test_settling_rejects(time, value):
    with pytest.raises(ValueError):
        settling(time, value)


# settling after an event

EVENTS = (0.5e-3, 1.5e-3, 2.5e-3)


def step_record(first, second, third, tau=TAU):
    """First order from one level to the next at each event, sampled every 1 us."""
    time = np.linspace(0, 3.5e-3, 3501)
    value = np.full(time.size, first)
    for event, start, end in zip(EVENTS, (first, second), (second, third)):
        after = time >= event
        value[after] = end + (start - end) * np.exp(-(time[after] - event) / tau)
    return time, value


def test_settling_after_fall_and_rise():
    # 5 to 1 and back: the fall starts 4 finals out, the rise 0.8 of a final
    time, value = step_record(1.0, 5.0, 1.0)
    rise, final = settling_after(time, value, EVENTS[0], EVENTS[1], 0.05, 0.2e-3)
    assert rise == pytest.approx(TAU * math.log(0.8 / 0.05), rel=2e-3)
    assert final == pytest.approx(5.0, rel=1e-6)
    fall, final = settling_after(time, value, EVENTS[1], EVENTS[2], 0.05, 0.2e-3)
    assert fall == pytest.approx(TAU * math.log(4 / 0.05), rel=2e-3)
    assert final == pytest.approx(1.0, rel=1e-6)


def test_settling_after_counts_from_its_own_event():
    time, value = step_record(1.0, 5.0, 1.0, tau=2 * TAU)
    fall, _ = settling_after(time, value, EVENTS[1], EVENTS[2], 0.05, 0.2e-3)
    assert fall == pytest.approx(2 * TAU * math.log(4 / 0.05), rel=5e-3)


def test_settling_after_reads_the_segment_alone():
    # a later event far outside the band must not count against the segment before it
    time, value = step_record(1.0, 1.0, 10.0)
    assert settling_after(time, value, EVENTS[0], EVENTS[1], 0.05, 0.2e-3) == (0.0, pytest.approx(1.0))


def test_settling_after_tighter_band_takes_longer():
    time, value = step_record(1.0, 1.017, 1.0)
    loose, _ = settling_after(time, value, EVENTS[0], EVENTS[1], 0.05, 0.2e-3)
    tight, _ = settling_after(time, value, EVENTS[0], EVENTS[1], 0.01, 0.2e-3)
    assert loose == 0.0
    assert tight == pytest.approx(TAU * math.log(0.017 / 1.017 / 0.01), rel=2e-2)


def test_settling_after_still_moving():
    time, value = step_record(1.0, 5.0, 1.0, tau=4 * TAU)
    with pytest.raises(ValueError, match="still moves"):
        settling_after(time, value, EVENTS[1], EVENTS[2], 0.05, 0.2e-3)


def test_settling_after_slow_ramp_is_moving():
    time = np.linspace(0, 2e-3, 2001)
    value = 1 + 50.0 * time
    with pytest.raises(ValueError, match="still moves"):
        settling_after(time, value, 0.5e-3, 2e-3, 0.05, 0.2e-3)


@pytest.mark.parametrize("event, stop", [(-1e-3, 1e-3), (3e-3, 4e-3), (2e-3, 1e-3), (1e-3, 1.1e-3)])
def test_settling_after_rejects_segment(event, stop):
    time, value = step_record(1.0, 5.0, 1.0)
    with pytest.raises(ValueError):
        settling_after(time, value, event, stop, 0.05, 0.2e-3)


@pytest.mark.parametrize("case", ["nan", "short", "reversed", "zero"])
def test_settling_after_rejects_record(case):
    time, value = step_record(1.0, 5.0, 1.0)
    if case == "nan":
        value[2000] = math.nan
    elif case == "short":
        value = value[:-1]
    elif case == "reversed":
        time = time[::-1]
    else:
        value = np.zeros_like(value)
    with pytest.raises(ValueError):
        settling_after(time, value, EVENTS[1], EVENTS[2], 0.05, 0.2e-3)


# spike after a range change

SPIKE_TIME = np.linspace(0, 10e-6, 10001)


def pulse(level, height, start, width):
    return level + np.where((SPIKE_TIME >= start) & (SPIKE_TIME < start + width), height, 0.0)


def test_spike_upward_peak_and_charge():
    peak, charge = spike(SPIKE_TIME, pulse(20e-9, 1e-6, 2e-6, 2e-9), 1.5e-6, 1e-6)
    assert peak == pytest.approx(1e-6)
    assert charge == pytest.approx(2e-15, rel=0.02)


def test_spike_downward_keeps_its_sign():
    peak, charge = spike(SPIKE_TIME, pulse(100e-9, -40e-9, 2e-6, 0.1e-6), 1.5e-6, 1e-6)
    assert peak == pytest.approx(-40e-9)
    assert charge == pytest.approx(-4e-15, rel=0.02)


def test_spike_larger_excursion_wins_in_both_orders():
    dip_then_rise = pulse(20e-9, -5e-9, 2e-6, 0.1e-6) + pulse(0, 9e-9, 2.2e-6, 0.1e-6)
    rise_then_dip = pulse(20e-9, 9e-9, 2e-6, 0.1e-6) + pulse(0, -5e-9, 2.2e-6, 0.1e-6)
    assert spike(SPIKE_TIME, dip_then_rise, 1.5e-6, 1e-6)[0] == pytest.approx(9e-9)
    assert spike(SPIKE_TIME, rise_then_dip, 1.5e-6, 1e-6)[0] == pytest.approx(9e-9)


def test_spike_reads_against_the_level_at_its_event():
    # a pulse before the event is no part of the spike
    value = pulse(20e-9, 1e-6, 1e-6, 2e-9) + pulse(0, 3e-9, 4e-6, 0.2e-6)
    peak, charge = spike(SPIKE_TIME, value, 3.5e-6, 1e-6)
    assert peak == pytest.approx(3e-9)
    assert charge == pytest.approx(0.6e-15, rel=0.02)


@pytest.mark.parametrize("event, span", [(-1e-6, 1e-6), (9.5e-6, 1e-6), (1e-6, 0), (1e-6, -1e-6)])
def test_spike_rejects_span(event, span):
    with pytest.raises(ValueError):
        spike(SPIKE_TIME, pulse(20e-9, 1e-6, 2e-6, 2e-9), event, span)


def test_spike_rejects_garbled_record():
    value = pulse(20e-9, 1e-6, 2e-6, 2e-9)
    value[2500] = math.nan
    with pytest.raises(ValueError):
        spike(SPIKE_TIME, value, 1.5e-6, 1e-6)
    with pytest.raises(ValueError):
        spike(SPIKE_TIME[::-1], value, 1.5e-6, 1e-6)


# window mean

def test_window_mean_ramp():
    time = np.array([0, 1, 3, 10.0])
    assert window_mean(time, time, 2, 6) == pytest.approx(4)


def test_window_mean_weights_time():
    time = np.array([0, 1, 2, 10.0])
    assert window_mean(time, [0, 0, 1, 1], 0, 10) == pytest.approx(0.85)


@pytest.mark.parametrize("start, stop", [(-1, 5), (5, 11), (6, 2)])
def test_window_outside_record(start, stop):
    with pytest.raises(ValueError):
        window_mean([0, 10], [1, 1], start, stop)


# trim codes

def test_steps_signed():
    steps = steps_pct([1.0, 1.02, 1.0, 1.03])
    assert steps == pytest.approx([2.0, -100 * 0.02 / 1.02, 3.0])
    assert steps[1] < 0


@pytest.mark.parametrize("currents", [[], [1.0], [1.0, 0.0], [1.0, -1.0], [1.0, math.nan]])
def test_steps_rejects(currents):
    with pytest.raises(ValueError):
        steps_pct(currents)


RAMP = 20e-9 * 1.017 ** (np.arange(64) - 36)


def test_spare_codes_centre():
    assert spare_codes(RAMP) == 27


def test_spare_codes_near_each_end():
    assert spare_codes(RAMP, target=RAMP[3] * 1.001) == 3
    assert spare_codes(RAMP, target=RAMP[61] * 0.999) == 2
    assert spare_codes(RAMP, target=RAMP[0]) == 0


def test_spare_codes_outside_each_end():
    assert spare_codes(RAMP, target=RAMP[0] / 1.017**2.5) == -3
    assert spare_codes(RAMP, target=RAMP[-1] * 1.017**1.2) == -2


def test_spare_ends_each_side():
    assert spare_ends(RAMP, target=RAMP[3] * 1.001) == (3, 60)
    assert spare_ends(RAMP, target=RAMP[61] * 0.999) == (61, 2)
    assert spare_ends(RAMP, target=RAMP[0] / 1.017**2.5) == (-3, 66)
    assert spare_ends(RAMP, target=RAMP[-1] * 1.017**1.2) == (65, -2)


def test_spare_codes_geometric_mean_step():
    assert spare_codes([1.0, 1.0, 4.0], target=0.2) == -3


@pytest.mark.parametrize("currents", [[], [1e-8], [2e-8, 1e-8, 0.5e-8], [1e-8, math.inf]])
def test_spare_codes_rejects(currents):
    with pytest.raises(ValueError):
        spare_codes(currents, target=40e-9)


# drift and mismatch

def test_drift_and_worst_both_orders():
    assert drift_pct([20.2e-9, 19.8e-9], 20e-9) == pytest.approx([1.0, -1.0])
    assert worst(drift_pct([20.2e-9, 19.8e-9], 20e-9)) == pytest.approx((-1.0, 1.0))
    assert worst(drift_pct([19.8e-9, 20.2e-9], 20e-9)) == pytest.approx((-1.0, 1.0))


@pytest.mark.parametrize("currents, reference", [([], 20e-9), ([math.nan], 20e-9), ([20e-9], 0), ([20e-9], -20e-9)])
def test_drift_rejects(currents, reference):
    with pytest.raises(ValueError):
        drift_pct(currents, reference)


def test_worst_rejects():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, math.nan])


def test_mismatch():
    assert mismatch_pct(20e-9, 20.2e-9) == pytest.approx(1.0)
    assert mismatch_pct(20.2e-9, 20e-9) == pytest.approx(100 * (20 / 20.2 - 1))
    assert mismatch_pct([20e-9, 20e-9], [19.9e-9, 20.1e-9]) == pytest.approx([-0.5, 0.5])


@pytest.mark.parametrize("out1, out", [([], []), ([20e-9, 20e-9], [20e-9]), (math.nan, 20e-9), (0.0, 20e-9)])
def test_mismatch_rejects(out1, out):
    with pytest.raises(ValueError):
        mismatch_pct(out1, out)


# supply current

OUTPUTS = [20e-9, 20.1e-9, 19.9e-9, 20e-9]


def test_supply_current_balanced():
    assert supply_current(98e-9, 178e-9, OUTPUTS) == pytest.approx(98e-9)
    assert supply_current(98e-9, 178.4e-9, OUTPUTS) == pytest.approx(98e-9)


def test_outputs_counted_in_vdd():
    with pytest.raises(ValueError):
        supply_current(178e-9, 178e-9, OUTPUTS)


@pytest.mark.parametrize(
    "idd, iss, outputs",
    [
        (-98e-9, 178e-9, OUTPUTS),
        (98e-9, -178e-9, OUTPUTS),
        (98e-9, 178e-9, [-current for current in OUTPUTS]),
        (98e-9, 181e-9, OUTPUTS),
        (98e-9, 158e-9, OUTPUTS[:3]),
        (math.nan, 178e-9, OUTPUTS),
    ],
)
def test_supply_current_rejects(idd, iss, outputs):
    with pytest.raises(ValueError):
        supply_current(idd, iss, outputs)


# noise

GRID = np.logspace(-0.5, 4.5, 11)


def test_white_noise():
    density = np.full(GRID.size, 1e-13)
    expected = 100 * 1e-13 * math.sqrt(10e3 - 1) / 20e-9
    assert noise_pct(GRID, density, 20e-9) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_is_exact_on_a_coarse_grid():
    density = 1e-11 / np.sqrt(GRID)
    expected = 100 * 1e-11 * math.sqrt(math.log(10e3 / 1.0)) / 20e-9
    assert noise_pct(GRID, density, 20e-9) == pytest.approx(expected, rel=1e-9)


def test_noise_scales():
    density = 1e-11 / np.sqrt(GRID) + 1e-13
    once = noise_pct(GRID, density, 20e-9)
    assert noise_pct(GRID, 2 * density, 20e-9) == pytest.approx(2 * once)
    assert noise_pct(GRID, density, 10e-9) == pytest.approx(2 * once)
    white = np.full(GRID.size, 1e-13)
    assert noise_pct(GRID, white, 20e-9, f_high=4e3 + 1) == pytest.approx(0.5 * noise_pct(GRID, white, 20e-9, f_high=16e3 + 1))


def test_noise_edges_rounded_by_ngspice():
    grid = np.array([1.0, 10.0, 100.0, 1e3, 1e4 * (1 - 1e-12)])
    assert noise_pct(grid, np.full(5, 1e-13), 20e-9) == pytest.approx(100 * 1e-13 * math.sqrt(9999) / 20e-9)


@pytest.mark.parametrize(
    "frequency, density, current",
    [
        (np.logspace(1, 5, 9), np.full(9, 1e-13), 20e-9),
        (np.logspace(-1, 3.5, 10), np.full(10, 1e-13), 20e-9),
        (GRID, np.full(GRID.size, 0.0), 20e-9),
        (GRID, np.full(GRID.size - 1, 1e-13), 20e-9),
        (GRID, np.full(GRID.size, 1e-13), 0.0),
        ([], [], 20e-9),
    ],
)
def test_noise_rejects(frequency, density, current):
    with pytest.raises(ValueError):
        noise_pct(frequency, density, current)


# tables written by ngspice

def test_read_transient_table():
    table = read_table(CASES / "wrdata_rc_step.txt")
    assert list(table) == ["time", "v(out)", "i(v1)"]
    assert table["time"].size == 11
    assert table["v(out)"] == pytest.approx(1 - np.exp(-(table["time"] - 0.5e-9) / 1e-6), abs=1e-3)
    assert table["i(v1)"][1:] == pytest.approx(-(1 - table["v(out)"][1:]) / 1e3, rel=1e-6)


def test_read_complex_table():
    table = read_table(CASES / "wrdata_rc_ac.txt")
    response = 1 / (1 + 2j * math.pi * table["frequency"] * 1e-6)
    assert table["v(out)"] == pytest.approx(response, rel=1e-6)


def test_read_requested_names():
    table = read_table(CASES / "wrdata_rc_step.txt", names=["v(out)"])
    assert list(table) == ["v(out)"]
    with pytest.raises(ValueError):
        read_table(CASES / "wrdata_rc_step.txt", names=["v(out)", "v(in)"])


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_ragged.txt", "wrdata_garbled.txt"])
def test_read_rejects(name):
    with pytest.raises(ValueError):
        read_table(CASES / name)


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        read_table(CASES / "wrdata_absent.txt")


def test_stored_tables_match_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    shutil.copy(CASES / "wrdata_rc.sp", tmp_path)
    subprocess.run([ngspice, "-b", "wrdata_rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    for name in ["wrdata_rc_step.txt", "wrdata_rc_ac.txt"]:
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


# figures

def test_emit(capsys):
    emit("settle_us", 123.456789e-6, 1e6)
    emit("error_pct", -0.5)
    assert capsys.readouterr().out == "settle_us = 123.457\nerror_pct = -0.5\n"


@pytest.mark.parametrize("name, value", [("error_pct", math.nan), ("error_pct", math.inf), ("settle time", 1.0), ("", 1.0)])
def test_emit_rejects(capsys, name, value):
    with pytest.raises(ValueError):
        emit(name, value)
    assert capsys.readouterr().out == ""


# core operating point

def test_vds_figures_known_answer():
    # 4 ut at 27 C is 103.4 mV, so 0.2 V of vds leaves 46.6 mV over 4 ut + 50 mV
    margin, match = vds_figures(0.2, 0.26, 0.06, 27)
    assert margin == pytest.approx(46.56, abs=0.05)
    assert match == pytest.approx(0.0, abs=1e-9)


def test_vds_figures_both_orders():
    # m1 the lower in the first case, m2 in the second: the margin follows the lower one
    low_m1 = vds_figures(0.20, 0.30, 0.06, 27)
    low_m2 = vds_figures(0.24, 0.26, 0.06, 27)
    assert low_m1[0] == pytest.approx(low_m2[0]) == pytest.approx(46.54, abs=0.05)
    assert low_m1[1] == pytest.approx(40.0) and low_m2[1] == pytest.approx(40.0)


def test_vds_figures_hot_has_less_margin():
    assert vds_figures(0.2, 0.26, 0.06, 70)[0] < vds_figures(0.2, 0.26, 0.06, 0)[0]


@pytest.mark.parametrize("temp", [-273.15, 1000.0])
def test_vds_figures_refuses_kelvin_or_garbage(temp):
    with pytest.raises(ValueError):
        vds_figures(0.2, 0.26, 0.06, temp)


def test_output_voltage_worst_change_keeps_its_sign():
    voltage = np.linspace(0.2, 1.0, 41)
    falling = 20e-9 * np.where(voltage < 0.6, 1 + 0.02 * (voltage - 0.6), 1 + 0.005 * (voltage - 0.6))
    assert measure.output_voltage_pct(voltage, falling, 1.2) == pytest.approx(-0.6, rel=1e-6)
    rising = 20e-9 * np.where(voltage < 0.6, 1 + 0.002 * (voltage - 0.6), 1 + 0.02 * (voltage - 0.6))
    assert measure.output_voltage_pct(voltage, rising, 1.2) == pytest.approx(0.6, rel=1e-6)


def test_output_voltage_reads_only_inside_the_window():
    voltage = np.linspace(0.2, 1.0, 41)
    current = 20e-9 * (1 + 0.01 * np.maximum(voltage - 0.56, 0))
    current[voltage > 0.8 + 1e-9] = 40e-9
    assert measure.output_voltage_pct(voltage, current, 1.1) == pytest.approx(0.24, rel=1e-6)


@pytest.mark.parametrize("voltage, current, vdd", [
    (np.linspace(0.4, 1.0, 31), np.full(31, 20e-9), 1.2),
    (np.linspace(0.2, 0.8, 31), np.full(31, 20e-9), 1.2),
    (np.linspace(0.2, 1.0, 41), np.full(41, -20e-9), 1.2),
    (np.linspace(0.2, 1.0, 41), np.full(40, 20e-9), 1.2),
])
def test_output_voltage_bad_sweep_fails(voltage, current, vdd):
    with pytest.raises(ValueError):
        measure.output_voltage_pct(voltage, current, vdd)
