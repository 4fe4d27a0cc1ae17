import sys
from dataclasses import dataclass

import numpy as np

from volbias.bench import corner, run_folder
from volbias.macro import deck, pin_waveforms, production_trim, ran_to_end, record
from volbias.measure import emit, settling_after, spike, window_mean
from volbias.ngspice import NgspiceError, Session
from volbias.trim import HIGHEST_CODE, LOWEST_CODE, RESET_CODE

RAMP = 10e-6
WINDOW = 0.2e-3
RANGE_BAND = 0.05
CODE_BAND = 0.01
COLD = 0.0

# pin edges as a trim register drives them, 1 ns or 100 ns, and the pieces each is written in
# ngspice 45 cannot finish a run on plain 100 ns edges, so "stepped" writes the same edges in 1 ns
# pieces, whose breakpoints hold its time steps to 1 ns along them
EDGES = {"fast": (1e-9, 1), "slow": (100e-9, 1), "stepped": (100e-9, 100)}

# the spike that a range change puts on output 1 lasts well under a microsecond
SPIKE_SPAN = 1e-6

# steps of 10 us read the settling 2% short against steps of 2 us, and 5 us read it within 0.5%
MAX_STEP = 5e-6

# hold times, sized for slow_cold where vbn discharges slowest, each leaving the final window flat
START = 0.7e-3
RANGE_UP = 0.4e-3
RANGE_DOWN = 0.65e-3
SETUP = 0.9e-3
ONE_CODE = 0.8e-3
CODE_UP = 1.0e-3
CODE_DOWN = 1.6e-3


@dataclass(frozen=True)
class Segment:
    code: int
    range_high: int
    length: float
    label: str = ""
    figure: str = ""
    band: float = CODE_BAND


def range_segments(code, label):
    return [
        Segment(code, 1, RANGE_UP, f"{label}, range 0 to 1", "settle_us", RANGE_BAND),
        Segment(code, 0, RANGE_DOWN, f"{label}, range 1 to 0", "settle_us", RANGE_BAND),
    ]


def code_segments(kept):
    # the neighbour lies inside the range even when the kept code is an end
    neighbour = kept + 1 if kept < HIGHEST_CODE else kept - 1
    return [
        Segment(neighbour, 0, ONE_CODE, f"code {kept} to {neighbour}", "code_step_us"),
        Segment(HIGHEST_CODE, 0, CODE_UP, f"code {neighbour} to {HIGHEST_CODE}"),
        Segment(LOWEST_CODE, 0, CODE_DOWN, f"code {HIGHEST_CODE} to {LOWEST_CODE}", "code_step_us"),
        Segment(HIGHEST_CODE, 0, CODE_UP, f"code {LOWEST_CODE} to {HIGHEST_CODE}", "code_step_us"),
    ]


def event_times(segments):
    return np.cumsum([0.0] + [segment.length for segment in segments])


def simulate(session, conditions, segments, temp, edge, pieces):
    vdd = conditions["vdd"]
    events = event_times(segments)
    stop = events[-1]
    steps = [(time, segment.code, segment.range_high) for time, segment in zip(events, segments)]
    pins = pin_waveforms(steps, vdd, edge, RAMP, pieces)
    session.load(deck(conditions, f"vdd vdd 0 pwl(0 0 {RAMP} {vdd})", pins=pins))
    session.command(f"option temp={temp}")
    session.command("save i(vout1) v(range_high)")
    try:
        session.command(f"tran {MAX_STEP} {stop:.9g} 0 {MAX_STEP}")
    except NgspiceError as error:
        raise SystemExit(f"the transient at {temp:g} C failed: {error}")
    time = session.vector("time")

    ran_to_end(time, stop, f"the transient at {temp:g} C")
    return time, -session.vector("i(vout1)"), session.vector("v(range_high)") / vdd


def measure(time, output, segments, readings):
    events = event_times(segments)

    # running state before the first event, against the operating point at the same code
    first = segments[0]
    started = window_mean(time, output, events[1] - WINDOW, events[1])
    if abs(started / readings[first.code] - 1) > CODE_BAND:
        raise SystemExit(
            f"{first.label}: output 1 reads {started:.5g} A before the first event, against "
            f"{readings[first.code]:.5g} A at the operating point, so the macro did not start into its running state"
        )

    figures = []
    for before, segment, event, stop in zip(segments, segments[1:], events[1:], events[2:]):
        try:
            settle, final = settling_after(time, output, event, stop, segment.band, WINDOW)
        except ValueError as error:
            raise SystemExit(f"{segment.label}: {error}")
        if segment.range_high != before.range_high:
            peak, charge = spike(time, output, event, SPIKE_SPAN)
            figures += [(segment.label, "spike_peak_na", peak * 1e9), (segment.label, "spike_charge_fc", charge * 1e15)]
        if not segment.range_high and segment.code in readings:
            if abs(final / readings[segment.code] - 1) > CODE_BAND:
                raise SystemExit(
                    f"{segment.label}: output 1 ends at {final:.5g} A against {readings[segment.code]:.5g} A "
                    "at the operating point"
                )
        if segment.figure:
            figures.append((segment.label, segment.figure, settle * 1e6))
    return figures


if len(sys.argv) != 2 or sys.argv[1] not in EDGES:
    raise SystemExit(f"usage: python3 -m benches.range {' | '.join(EDGES)}")
edge, pieces = EDGES[sys.argv[1]]
conditions = corner()
temp = conditions["temp"]
folder = run_folder()
with Session(folder) as session:
    # production trim at 1.2 V and 27 C, then the operating points that the transients start from
    macro, result = production_trim(session, conditions)
    kept = result.code
    readings = {RESET_CODE: macro.outputs(code=RESET_CODE, vdd=conditions["vdd"], temp=temp)[0]}
    readings[kept] = macro.outputs(code=kept)[0]
    cold = {kept: macro.outputs(temp=COLD)[0]} if temp != COLD else readings

    # reset code, then trimmed code and code steps, in one run at the corner
    reset = f"reset code {RESET_CODE} at {temp:g} C"
    running = [Segment(RESET_CODE, 0, START, reset)] + range_segments(RESET_CODE, reset)
    if kept != RESET_CODE:
        running.append(Segment(kept, 0, SETUP, f"code {RESET_CODE} to {kept}", band=RANGE_BAND))
    trimmed = range_segments(kept, f"trimmed code {kept} at {temp:g} C")
    running += trimmed + code_segments(kept)
    time, output, range_level = simulate(session, conditions, running, temp, edge, pieces)
    # the whole transient stays in the run folder, so that a segment that fails can be read
    record(folder / "range_run.tsv", ("time", "iout1", "range_high"), zip(time, output, range_level))
    figures = measure(time, output, running, readings)

    # trimmed part at 0 C, which slow_cold's own run already is
    if temp != COLD:
        label = f"trimmed code {kept} at {COLD:g} C"
        chilled = [Segment(kept, 0, START, label)] + range_segments(kept, label)
        cold_time, cold_output, _ = simulate(session, conditions, chilled, COLD, edge, pieces)
        figures += measure(cold_time, cold_output, chilled, cold)
    else:
        figures += [(f"{label}, the corner's own run", figure, value)
                    for label, figure, value in figures
                    if label in {segment.label for segment in trimmed} and figure == "settle_us"]

# output 1 over the trimmed code's range change, from 0.1 ms before it
change = event_times(running)[running.index(trimmed[0])]
shown = (time >= change - 0.1e-3) & (time <= change + trimmed[0].length + trimmed[1].length)
record(folder / "range.tsv", ("time", "iout1", "range_high"),
       zip(time[shown] - change, output[shown], range_level[shown]))

for label, figure, value in figures:
    print(label)
    emit(figure, value)
emit("code", kept)
