import math
import re
from pathlib import Path

import numpy as np


def _values(values, name="values", least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def _waveform(time, value):
    time = _values(time, "time", 2)
    value = _values(value, "value", 2)
    if time.size != value.size:
        raise ValueError(f"{time.size} times against {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, value


def window_mean(time, value, start, stop):
    time, value = _waveform(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start} to {stop} outside record {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def settling(time, value, tolerance=0.05, window=0.5e-3):
    time, value = _waveform(time, value)
    if not time[-1] - time[0] > window > 0:
        raise ValueError(f"record of {time[-1] - time[0]} s is not longer than the window of {window} s")
    final = window_mean(time, value, time[-1] - window, time[-1])
    if final == 0:
        raise ValueError("final value is zero, so no band can be set")

    # last excursion outside the band, interpolated to the band edge
    band = tolerance * abs(final)
    deviation = value - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        settle = time[0]
    elif outside[-1] == time.size - 1:
        settle = math.inf
    else:
        k = outside[-1]
        edge = math.copysign(band, deviation[k])
        share = (deviation[k] - edge) / (deviation[k] - deviation[k + 1])
        settle = time[k] + share * (time[k + 1] - time[k])

    # slope over the window, signed as the waveform moves
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise ValueError("fewer than two samples in the final window")
    slope = np.polyfit(time[tail] - time[-1], value[tail], 1)[0]
    return float(settle), final, float(100 * slope / abs(final) * 1e-3)


def settling_after(time, value, event, stop, tolerance, window, moving=0.1):
    """Settling time from an event, read on the record from the event to stop, and the final value."""
    time, value = _waveform(time, value)
    if not time[0] <= event < stop <= time[-1]:
        raise ValueError(f"segment {event} to {stop} outside record {time[0]} to {time[-1]}")
    inside = (time > event) & (time < stop)
    t = np.concatenate(([event], time[inside], [stop]))
    v = np.concatenate(([np.interp(event, time, value)], value[inside], [np.interp(stop, time, value)]))
    settle, final, slope = settling(t, v, tolerance=tolerance, window=window)

    # a final value read while the output still moves would shift the band itself
    drift_pct = abs(slope) * window * 1e3
    if drift_pct > moving * 100 * tolerance:
        raise ValueError(
            f"output still moves {drift_pct:.3g}% over the last {window * 1e6:.0f} us of the segment "
            f"from {event * 1e6:.0f} us, more than {moving:g} of the {100 * tolerance:g}% band"
        )
    if not math.isfinite(settle):
        raise ValueError(f"output never settled within {100 * tolerance:g}% after {event * 1e6:.0f} us")
    return settle - event, final


def spike(time, value, event, span):
    """Largest excursion from the value at an event, signed, and its charge, over span after the event."""
    time, value = _waveform(time, value)
    span = _positive(span, "span")
    if not time[0] <= event < event + span <= time[-1]:
        raise ValueError(f"span {event} to {event + span} outside record {time[0]} to {time[-1]}")
    before = np.interp(event, time, value)
    inside = (time > event) & (time < event + span)
    t = np.concatenate(([event], time[inside], [event + span]))
    deviation = np.concatenate(([before], value[inside], [np.interp(event + span, time, value)])) - before
    return float(deviation[np.argmax(np.abs(deviation))]), float(np.trapezoid(deviation, t))


BOLTZMANN_OVER_Q = 8.617333e-5


def vds_figures(m1_drain, m2_drain, m2_source, temp_c):
    """M1 and M2's VDS margin over 4 UT + 50 mV and their difference, both in mV."""
    if not -60 < temp_c < 200:
        raise ValueError(f"temperature {temp_c} C is out of any corner")
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    m1, m2 = m1_drain, m2_drain - m2_source
    return (min(m1, m2) - 4 * thermal - 0.05) * 1e3, abs(m1 - m2) * 1e3


def steps_pct(currents):
    currents = _values(currents, "currents", 2)
    if np.any(currents <= 0):
        raise ValueError("currents must be positive")
    return 100 * (currents[1:] / currents[:-1] - 1)


def spare_ends(currents, target=20e-9):
    """Codes to spare below and above the code nearest the target, negative past an end."""
    currents = _values(currents, "currents", 2)
    target = _positive(target, "target")
    if np.any(currents <= 0):
        raise ValueError("currents must be positive")
    last = currents.size - 1

    # target beyond an end counts the mean steps still missing
    mean_step = (currents[-1] / currents[0]) ** (1 / last)
    if target < currents[0] or target > currents[-1]:
        if mean_step <= 1:
            raise ValueError("currents do not rise over the range")
        end = currents[0] if target < currents[0] else currents[-1]
        missing = math.ceil(abs(math.log(target / end)) / math.log(mean_step))
        return (-missing, last + missing) if target < currents[0] else (last + missing, -missing)

    nearest = int(np.argmin(np.abs(currents / target - 1)))
    return nearest, last - nearest


def spare_codes(currents, target=20e-9):
    return min(spare_ends(currents, target))


def drift_pct(currents, reference):
    return 100 * (_values(currents, "currents") / _positive(reference, "reference") - 1)


def worst(values):
    values = _values(values)
    return float(values.min()), float(values.max())


def mismatch_pct(out1, out):
    out1 = np.asarray(out1, dtype=float)
    out = np.asarray(out, dtype=float)
    if out1.size == 0 or out.size == 0:
        raise ValueError("empty output currents")
    if out1.ndim and out.ndim and out1.shape != out.shape:
        raise ValueError(f"shapes {out1.shape} and {out.shape} differ")
    if not (np.all(np.isfinite(out1)) and np.all(np.isfinite(out))):
        raise ValueError("an output current is not finite")
    if np.any(out1 <= 0):
        raise ValueError("output 1 must be positive")
    result = 100 * (out / out1 - 1)
    return float(result) if result.ndim == 0 else result


def supply_current(idd, iss, outputs, tolerance_a=0.5e-9, tolerance_rel=0.01):
    idd = _positive(idd, "vdd current")
    iss = _positive(iss, "vss current")
    outputs = _values(outputs, "outputs")
    if outputs.size != 4:
        raise ValueError(f"four output currents expected, got {outputs.size}")

    # the sinks return to vss without passing through vdd
    expected = idd + outputs.sum()
    if abs(iss - expected) > max(tolerance_a, tolerance_rel * iss):
        raise ValueError(f"vss current {iss:.4g} A against vdd plus outputs {expected:.4g} A")
    return idd


def output_voltage_pct(voltage, current, vdd, margin=0.3):
    """Largest change of an output current from 0.3 V to vdd - 0.3 V against its value at vdd / 2."""
    voltage, current = _waveform(voltage, current)
    if not voltage[0] <= margin < vdd - margin <= voltage[-1]:
        raise ValueError(f"sweep {voltage[0]} to {voltage[-1]} V does not cover {margin} to {vdd - margin} V")
    if np.any(current <= 0):
        raise ValueError("output currents must be positive")
    inside = (voltage >= margin - 1e-9) & (voltage <= vdd - margin + 1e-9)
    middle = np.interp(vdd / 2, voltage, current)
    change = 100 * (current[inside] / middle - 1)
    return float(change[np.argmax(np.abs(change))])


def _power_law_integral(frequency, power, low, high):
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        a, b = max(f1, low), min(f2, high)
        if a >= b:
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(b / a)
        else:
            total += p1 * f1 / (exponent + 1) * ((b / f1) ** (exponent + 1) - (a / f1) ** (exponent + 1))
    return total


def noise_pct(frequency, density, current, f_low=1.0, f_high=10e3):
    frequency, density = _waveform(frequency, density)
    current = _positive(current, "current")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError("frequency and density must be positive")
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")

    # ngspice's decade sweeps can miss the band edges by a rounding error
    slack = 1e-9
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise ValueError(f"data {frequency[0]} to {frequency[-1]} Hz do not cover {f_low} to {f_high} Hz")
    low, high = max(f_low, frequency[0]), min(f_high, frequency[-1])

    # density squared is a power law between points, integrated exactly
    integral = _power_law_integral(frequency, density**2, low, high)
    return 100 * math.sqrt(integral) / current


def read_table(path, names=None):
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} has no data rows")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a field that is not a number") from error

    # a complex vector is written as two columns under one name
    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in table:
            raise ValueError(f"{path} repeats the vector {name}")
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    if names is None:
        return table
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: table[name] for name in names}


def emit(name, value, unit_scale=1.0):
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ValueError(f"figure name {name!r} is not one word")
    scaled = float(value) * unit_scale
    if not math.isfinite(scaled):
        raise ValueError(f"figure {name} is {scaled}")
    print(f"{name} = {scaled:.6g}", flush=True)
